# ==============================================================================
# test_phases.py   XOR bench, its vectors and Icarus's expected codes
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from test_benches import model_lines

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "bench" / "phases.tcl"
BENCH = ROOT / "benches" / "xor_dnd.sp"
VECTORS = ROOT / "tests" / "cases" / "xor_dnd.vec"
XOR = ROOT / "block" / "xor_dr.v"
XOR_CDL = ROOT / "block" / "xor_dr.cdl"
MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in ("g12x1", "g13x1", "g22x1", "g22x2", "g33x1")]
EXTRACTED = ROOT / "build" / "extracted"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
PHASE = re.compile(r"^c([01])([01])_a(12|21)_d(12|21)_([1-4])$")


def write_phases(root, vectors=VECTORS, files=(XOR, *MODELS), top="xor_dr"):
    output = root / "build" / "xor_dnd" / "phases.sp"
    result = subprocess.run(["tclsh", str(SCRIPT), "-top", top, str(vectors), str(output),
                             *map(str, files)], capture_output=True, text=True, timeout=120)
    return result, output


def refused(tmp_path, text, *needles, files=(XOR, *MODELS)):
    vectors = tmp_path / "case.vec"
    vectors.write_text(text)
    result, output = write_phases(tmp_path, vectors, files)
    assert result.returncode == 1
    for needle in needles:
        assert needle in result.stderr
    assert not output.exists()


def vec(*phases, inputs="i1_0 i1_1 i2_0 i2_1", outputs="z_0 z_1"):
    return "\n".join([f"input {inputs}", f"output {outputs}", *phases]) + "\n"


def csparams(text):
    return {name: float(value) for name, value in
            re.findall(r"^\.csparam (\w+) = (\S+)$", text, re.MULTILINE)}


def phase_names(path=VECTORS):
    names = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] not in ("input", "output"):
            names.append(words[0])
    return names


# Code of a relaxed XOR cycle, reckoned here from the phase name: nothing
# before both inputs have arrived, and the code kept until both have left
def reckoned_code(name):
    if name == "null":
        return (0, 0)
    first, second, *_, step = PHASE.match(name).groups()
    if step in ("1", "4"):
        return (0, 0)
    xor = int(first) ^ int(second)
    return (1 - xor, xor)


@pytest.fixture(scope="module")
def phases_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    result, output = write_phases(root)
    assert result.returncode == 0, result.stderr
    return root


# ==============================================================================
# Expected codes from Icarus
# ==============================================================================

def test_icarus_codes_follow_the_relaxed_xor(phases_root):
    values = csparams((phases_root / "build" / "xor_dnd" / "phases.sp").read_text())
    names = phase_names()
    assert values["phases"] == len(names) == 65
    for index, name in enumerate(names):
        got = (values[f"expect_z_0_p{index}"], values[f"expect_z_1_p{index}"])
        assert got == reckoned_code(name), name


def test_vectors_hold_every_code_and_order():
    cycles = {PHASE.match(name).groups()[:4] for name in phase_names() if name != "null"}
    assert len(cycles) == 16


def test_each_input_ramps_where_its_bit_changes(phases_root):
    text = (phases_root / "build" / "xor_dnd" / "phases.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    source = re.search(r"^v_i2_1 i2_1 0 pwl\((.*)\)$", joined, re.MULTILINE).group(1)
    starts = [int(index) for index in re.findall(r"\{(\d+)\*tphase\}", source)]
    bits = []
    for line in VECTORS.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] not in ("input", "output"):
            bits.append(int(words[4]))
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    assert starts == changes


# ==============================================================================
# Refusals
# ==============================================================================

def test_missing_vector_file_fails(tmp_path):
    result, output = write_phases(tmp_path, tmp_path / "none.vec")
    assert result.returncode == 1
    assert "cannot read the vector file" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("phases, needle", [
    (["p0 0 0 0 x"], "'x' in phase p0 is not 0 or 1"),
    (["p0 0 0 0"], "phase p0 has 3 bits for 4 inputs"),
    (["p0 0 0 0 0 1"], "phase p0 has 5 bits for 4 inputs"),
    (["p0 0 0 0 0", "p0 1 0 0 0"], "phase p0 is given twice"),
    (["0p 0 0 0 0"], "'0p' is not a phase name"),
    (["p0 0 0 0 0", "input i1_0"], "a second 'input' line"),
])
def test_garbled_line_fails_with_its_place(tmp_path, phases, needle):
    refused(tmp_path, vec(*phases), needle, "case.vec:")


def test_phase_before_ports_fails(tmp_path):
    refused(tmp_path, "p0 0 0 0 0\ninput i1_0 i1_1 i2_0 i2_1\noutput z_0 z_1\n",
            "case.vec:1: a phase before the 'input' and 'output' lines")


def test_no_phase_fails(tmp_path):
    refused(tmp_path, vec(), "no phase")


@pytest.mark.parametrize("inputs, outputs, needle", [
    ("i1_0 i1_1 i2_0 i3_1", "z_0 z_1", "i3_1 is not an input of xor_dr"),
    ("i1_0 i1_1 i2_0 i2_1", "z_0 z_2", "z_2 is not an output of xor_dr"),
    ("i1_0 i1_1 i2_0 z_0", "z_1", "z_0 is not an input of xor_dr"),
    ("i1_0 i1_1 i2_0", "z_0 z_1", "input i2_1 of xor_dr is not driven"),
])
def test_unknown_net_fails(tmp_path, inputs, outputs, needle):
    bits = " ".join("0" for _ in inputs.split())
    refused(tmp_path, vec(f"p0 {bits}", inputs=inputs, outputs=outputs), needle)


def test_unknown_top_fails(tmp_path):
    vectors = tmp_path / "case.vec"
    vectors.write_text(vec("p0 0 0 0 0"))
    result, output = write_phases(tmp_path, vectors, top="nokit_xor")
    assert result.returncode == 1
    assert "no module nokit_xor" in result.stderr


def test_output_left_floating_fails(tmp_path):
    netlist = tmp_path / "xor_dr.v"
    netlist.write_text("module xor_dr (i1_0, i1_1, i2_0, i2_1, z_0, z_1);\n"
                       "    input i1_0;\n    input i1_1;\n    input i2_0;\n    input i2_1;\n"
                       "    output z_0;\n    output z_1;\n"
                       "    g22x1 u_z_z_0 (.a(i1_0), .b(i2_0), .O(z_0));\nendmodule\n")
    refused(tmp_path, vec("p0 0 0 0 0"), "Icarus leaves z_1 at z at the end of phase p0",
            files=(netlist, *MODELS))


# ==============================================================================
# Bench on a stand-in block
# ==============================================================================

TPHASE = 8e-9
TRAMP = 0.1e-9


def test_bench_states_its_phase():
    text = BENCH.read_text()
    assert re.search(r"^\.param tphase = 8n$", text, re.MULTILINE)
    assert re.search(r"^\.param tramp  = 0\.1n$", text, re.MULTILINE)


# A stand-in XOR drives each output from a source that holds a level for
# each phase and moves delay seconds after the middle of the input ramp.
def stand_in(levels, delays):
    lines = [".subckt xor_dr i1_0 i1_1 i2_0 i2_1 z_0 z_1 VPWR VGND"]
    for output in ("z_0", "z_1"):
        points = [f"0 {levels[output][0]}"]
        for index in range(1, len(levels[output])):
            before, after = levels[output][index - 1], levels[output][index]
            if before == after:
                continue
            moment = index * TPHASE + TRAMP / 2 + delays[output].get(index, 100e-12)
            points.append(f"{moment - 5e-12:.6e} {before} {moment + 5e-12:.6e} {after}")
        lines.append(f"v_{output} {output} VGND pwl({' '.join(points)})")
    lines += [".ends", ".subckt g22x1 a b VGND VNB VPB VPWR O", "c_a a VGND 2f", ".ends"]
    return "\n".join(lines) + "\n"


def run_bench(root, netlist, extra=(), models=(), temp=None):
    deck = BENCH.read_text().replace("$ROOT", str(root))
    head, body = deck.split("\n", 1)
    lines = [head, ".param vdd=1.8", *models, *([f".temp {temp}"] if temp is not None else []),
             body.replace(".end\n", netlist + "\n.end\n")]
    text = "\n".join(lines)
    for after, line in extra:
        text = text.replace(after, after + "\n" + line)
    (root / "bench.sp").write_text(text)
    (root / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=root, capture_output=True,
                            text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()
                    if re.match(r"^[-+0-9.eE]+$", value)}


def expected_levels(root, vdd=1.8):
    values = csparams((root / "build" / "xor_dnd" / "phases.sp").read_text())
    count = int(values["phases"])
    return {output: [vdd * values[f"expect_{output}_p{index}"] for index in range(count)]
            for output in ("z_0", "z_1")}


def test_bench_passes_a_right_block(phases_root):
    result, figures = run_bench(phases_root, stand_in(expected_levels(phases_root),
                                                      {"z_0": {}, "z_1": {}}))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["wrong_codes"] == 0
    assert figures["worst_level"] == pytest.approx(0, abs=1e-9)
    assert figures["data_ps"] == pytest.approx(100, abs=1)
    assert figures["null_ps"] == pytest.approx(100, abs=1)


# A sample just under half the supply reads as 0, just over as 1.
@pytest.mark.parametrize("share, wrong", [(0.49, 0), (0.51, 1)])
def test_code_is_read_against_half_the_supply(phases_root, share, wrong):
    levels = expected_levels(phases_root)
    assert levels["z_1"][5] == 0
    levels["z_1"][5] = share * 1.8
    result, figures = run_bench(phases_root, stand_in(levels, {"z_0": {}, "z_1": {}}))
    assert figures["wrong_codes"] == wrong
    assert figures["worst_level"] == pytest.approx(0.49, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_level_is_the_greatest(phases_root, first, second):
    levels = expected_levels(phases_root)
    assert levels["z_0"][2] == 1.8 and levels["z_1"][17] == 0
    levels["z_0"][2] = (1 - first) * 1.8
    levels["z_1"][17] = second * 1.8
    result, figures = run_bench(phases_root, stand_in(levels, {"z_0": {}, "z_1": {}}))
    assert figures["wrong_codes"] == 0
    assert figures["worst_level"] == pytest.approx(0.07, abs=1e-4)


@pytest.mark.parametrize("first, second", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_latencies_are_the_greatest(phases_root, first, second):
    levels = expected_levels(phases_root)
    assert levels["z_0"][2] == 1.8 and levels["z_1"][18] == 1.8
    assert levels["z_0"][4] == 0 and levels["z_1"][20] == 0
    delays = {"z_0": {2: first, 4: second}, "z_1": {18: second, 20: first}}
    result, figures = run_bench(phases_root, stand_in(levels, delays))
    assert figures["data_ps"] == pytest.approx(700, abs=1)
    assert figures["null_ps"] == pytest.approx(700, abs=1)


def test_swapped_outputs_are_wrong_codes(phases_root):
    levels = expected_levels(phases_root)
    swapped = {"z_0": levels["z_1"], "z_1": levels["z_0"]}
    result, figures = run_bench(phases_root, stand_in(swapped, {"z_0": {}, "z_1": {}}))
    coded = sum(1 for zero, one in zip(levels["z_0"], levels["z_1"]) if zero or one)
    assert coded == 32
    assert figures["wrong_codes"] == coded


def test_bench_without_phases_fails(tmp_path):
    result, figures = run_bench(tmp_path, stand_in({"z_0": [0], "z_1": [0]},
                                                   {"z_0": {}, "z_1": {}}))
    assert result.returncode != 0
    assert "wrong_codes" not in figures


# ==============================================================================
# Sampling read a second way
# ==============================================================================

# The bench's samples of a short run on the extracted cells are read again
# from the waveform that the same run writes, at each phase's end.
def test_samples_match_the_waveform(tmp_path):
    cells = [EXTRACTED / f"{cell}.spice" for cell in ("g12x1", "g13x1", "g22x1", "g22x2")]
    for path in cells:
        assert path.exists(), f"{path} is missing: make extract"
    names = [name for name in phase_names() if name == "null" or
             name.startswith(("c00_a12_d21", "c01_a21_d12", "c10_a12_d12"))]
    lines = [line for line in VECTORS.read_text().splitlines()
             if line.split("#")[0].split()[:1] in (["input"], ["output"])
             or (line.split() and line.split()[0] in names)]
    vectors = tmp_path / "short.vec"
    vectors.write_text("\n".join(lines) + "\n")
    result, _ = write_phases(tmp_path, vectors)
    assert result.returncode == 0, result.stderr

    netlist = "\n".join([*(f".include {path}" for path in cells),
                         *(line for line in XOR_CDL.read_text().splitlines()
                           if not line.startswith("*"))])
    result, figures = run_bench(tmp_path, netlist, temp=25,
                                models=[*model_lines("tt"), ".option method=gear gmin=1e-15"],
                                extra=[("tran 10p $&stop", "wrdata wave.txt v(z_0) v(z_1)")])
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["wrong_codes"] == 0

    rows = [list(map(float, line.split())) for line in
            (tmp_path / "wave.txt").read_text().splitlines() if line.strip()]
    compared = 0
    for index in range(len(names)):
        moment = (index + 1) * TPHASE
        for column, output in ((1, "z_0"), (3, "z_1")):
            waveform = interpolate(rows, 0, column, moment)
            assert figures[f"{output}_p{index}"] == pytest.approx(waveform, abs=1e-3)
        compared += abs(interpolate(rows, 0, 1, moment) - interpolate(rows, 0, 3, moment)) > 1
    assert compared == 6


def interpolate(rows, time_column, column, moment):
    for before, after in zip(rows, rows[1:]):
        if before[time_column] <= moment <= after[time_column]:
            span = after[time_column] - before[time_column]
            share = (moment - before[time_column]) / span if span else 0
            return before[column] + share * (after[column] - before[column])
    raise AssertionError(f"no sample at {moment}")
