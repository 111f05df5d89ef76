# ==============================================================================
# test_benches.py   hold and flip deck generator and its decks
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "tcl" / "bench" / "decks.tcl"
MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
          / "sky130A/libs.tech/combined/sky130.lib.spice")

# tt and ss corners of the specification
TT = {"process": "tt", "vdd": 1.8, "temp": 25}
SS = {"process": "ss", "vdd": 1.6, "temp": 100}

# Threshold and weights, written apart from tcl/cells.tcl
GATES = {
    "g22x1":   (2, {"a": 1, "b": 1}),
    "g33x1":   (3, {"a": 1, "b": 1, "c": 1}),
    "g22x2":   (2, {"a": 1, "b": 1}),
    "g23x1":   (2, {"a": 1, "b": 1, "c": 1}),
    "g24w2x1": (2, {"a": 2, "b": 1, "c": 1, "d": 1}),
}

# Instances a deck holds for each cell: hold (two starts per hold state),
# then flip (set cases and one reset case per hold state)
INSTANCES = {
    "g22x1":   (4, 2 + 2),
    "g33x1":   (12, 3 + 6),
    "g22x2":   (4, 2 + 2),
    "g23x1":   (6, 6 + 3),
    "g24w2x1": (6, 9 + 3),
}


# ==============================================================================
# Helpers
# ==============================================================================

def generate(bench, output, *cells, generator=GENERATOR):
    return subprocess.run(["tclsh", str(generator), bench, str(output), *cells],
                          capture_output=True, text=True, timeout=60)


def generated(tmp_path, bench, *cells, generator=GENERATOR):
    output = tmp_path / f"{bench}.sp"
    result = generate(bench, output, *cells, generator=generator)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def tcl_script(tmp_path, body):
    script = tmp_path / "script.tcl"
    script.write_text(f"source {{{GENERATOR}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                          timeout=60)


# Copy of the generator and cell table with a cdl/ folder of our own
def project_copy(tmp_path, schematics):
    copy = tmp_path / "project"
    (copy / "tcl" / "bench").mkdir(parents=True)
    (copy / "cdl").mkdir()
    shutil.copy(ROOT / "tcl" / "cells.tcl", copy / "tcl" / "cells.tcl")
    shutil.copy(GENERATOR, copy / "tcl" / "bench" / "decks.tcl")
    for cell, text in schematics.items():
        (copy / "cdl" / f"{cell}.cdl").write_text(text)
    return copy / "tcl" / "bench" / "decks.tcl"


def port_stub(cell):
    ports = " ".join([*GATES[cell][1], "VGND", "VNB", "VPB", "VPWR", "O"])
    return f"* {cell} ports only\n.SUBCKT {cell} {ports}\n.ENDS\n"


def instances(deck):
    return re.findall(r"^x(\S+) ", deck, re.MULTILINE)


# Input levels of an instance at a time (ns), from its sources
def levels_at(deck, instance, time):
    levels = {}
    for pin, value in re.findall(rf"^v{instance}_([a-d]) {instance}_\1 0 (.+)$",
                                 deck, re.MULTILINE):
        wave = re.fullmatch(r"pwl\((.*)\)", value)
        points = wave.group(1).split() if wave else ["0", value]
        level = None
        for moment, text in zip(points[0::2], points[1::2]):
            assert text in ("0", "{vdd}"), value
            if float(moment.rstrip("n")) <= time:
                level = int(text != "0")
        levels[pin] = level
    return levels


def weighted_sum(cell, bits):
    return sum(weight for pin, weight in GATES[cell][1].items() if bits[pin])


def is_hold_state(cell, bits):
    return 1 <= weighted_sum(cell, bits) < GATES[cell][0]


def expected_hold_states(cell):
    pins = list(GATES[cell][1])
    states = []
    for value in range(1 << len(pins)):
        vector = format(value, f"0{len(pins)}b")
        if is_hold_state(cell, dict(zip(pins, map(int, vector)))):
            states.append(vector)
    return states


# The simulator options of signoff/obthr12.toml and signoff/keeper.toml
OPTIONS = "method=gear gmin=1e-15"


# The lines of one section of the kit's combined models, with its files
# included one by one as signoff's decks do. Read so, the models load several
# times faster than through .lib.
def model_lines(process):
    lines = []
    inside = False
    for line in MODELS.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            break
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {MODELS.parent / words[1].strip(chr(34))}")
        elif inside and words[:1] == [".param"]:
            lines.append(line)
    assert inside and len(lines) > 10, f"no section {process} in {MODELS}"
    return lines


def run_ngspice(tmp_path, deck_text, netlist, corner=SS, options=OPTIONS):
    title, body = deck_text.split("\n", 1)
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join([
        title,
        *model_lines(corner["process"]),
        f".temp {corner['temp']}",
        f".option {options}",
        f".param vdd={corner['vdd']}",
        f".include {netlist}",
        body]))
    # The HSPICE compatibility mode in which signoff runs the kit's models
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Compatibility modes selected: hs a" in result.stdout
    return result.stdout + result.stderr


def figures(log):
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        values[name] = value
    return values


def number(values, name):
    text = values[name]
    return float(text)


# ==============================================================================
# Generator input errors
# ==============================================================================

def assert_refused(result, output, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
    assert not list(output.parent.glob("*.tmp"))


def test_unknown_cell_fails(tmp_path):
    output = tmp_path / "hold.sp"
    result = generate("hold", output, "g22x1", "g99x1")
    assert_refused(result, output, "unknown cell 'g99x1'")


def test_empty_cell_list_fails(tmp_path):
    output = tmp_path / "hold.sp"
    assert_refused(generate("hold", output), output, "no cells given")


def test_cells_without_hysteresis_fail(tmp_path):
    output = tmp_path / "flip.sp"
    result = generate("flip", output, "g12x1", "g13x1", "tap")
    assert_refused(result, output, "no cell with hysteresis among: g12x1 g13x1 tap")


def test_cell_given_twice_fails(tmp_path):
    output = tmp_path / "hold.sp"
    assert_refused(generate("hold", output, "g22x1", "g22x1"), output,
                   "cell g22x1 is given twice")


def test_unknown_bench_fails(tmp_path):
    output = tmp_path / "hld.sp"
    assert_refused(generate("hld", output, "g22x1"), output, "unknown bench 'hld'")


def test_missing_schematic_fails(tmp_path):
    generator = project_copy(tmp_path, {})
    output = tmp_path / "hold.sp"
    assert_refused(generate("hold", output, "g22x1", generator=generator), output,
                   "g22x1: cannot read its schematic cdl/g22x1.cdl")


@pytest.mark.parametrize("schematic, message", [
    (".SUBCKT g22x1 a VGND VNB VPB VPWR O\n.ENDS\n", "has ports 'a VGND VNB VPB VPWR O'"),
    (".SUBCKT g22x1 a b c VGND VNB VPB VPWR O\n.ENDS\n", "the cell table gives"),
    ("* no subcircuit\n", "has no .SUBCKT g22x1 line"),
    (".SUBCKT g22x1\n.ENDS\n", "has no .SUBCKT g22x1 line"),
], ids=["port missing", "port extra", "no subcircuit", "no ports"])
def test_garbled_schematic_fails(tmp_path, schematic, message):
    generator = project_copy(tmp_path, {"g22x1": schematic})
    output = tmp_path / "hold.sp"
    assert_refused(generate("hold", output, "g22x1", generator=generator), output,
                   message)


def test_failed_run_keeps_the_old_deck(tmp_path):
    output = tmp_path / "hold.sp"
    output.write_text("old deck\n")
    result = generate("hold", output, "g22x1", "g99x1")
    assert result.returncode != 0
    assert output.read_text() == "old deck\n"
    assert not list(tmp_path.glob("*.tmp"))


# The table's hold states are replaced in the generator's interpreter, as a
# deck writer with its own wrong vectors would have them.
@pytest.mark.parametrize("bench", ["hold", "flip"])
@pytest.mark.parametrize("vector, message", [
    ("11", "vector 11 sets O"),
    ("00", "vector 00 resets O"),
])
def test_vector_that_is_no_hold_state_is_refused(tmp_path, bench, vector, message):
    output = tmp_path / f"{bench}.sp"
    result = tcl_script(tmp_path, f"""
        proc cells::hold_states {{cell}} {{
            return [list 01 {vector} 10]
        }}
        decks::main [list {bench} {{{output}}} g22x1]""")
    assert_refused(result, output, message)


# ==============================================================================
# Deck contents
# ==============================================================================

@pytest.mark.parametrize("bench", ["hold", "flip"])
def test_deck_says_it_is_generated(tmp_path, bench):
    deck = generated(tmp_path, bench, "g22x1")
    first_lines = deck.splitlines()[:6]
    assert first_lines[0].startswith("* obthr12 ")
    assert any("generated by tcl/bench/decks.tcl" in line for line in first_lines)
    assert "set num_threads=1" in deck


def test_cells_without_hysteresis_are_left_out(tmp_path):
    deck = generated(tmp_path, "hold", "g12x1", "g22x1", "tap", "g13x1")
    assert {name.split("_")[0] for name in instances(deck)} == {"g22x1"}


@pytest.mark.parametrize("bench", ["hold", "flip"])
def test_drawn_cells_have_their_instance_count(tmp_path, bench):
    deck = generated(tmp_path, bench, "g22x1", "g33x1")
    column = 0 if bench == "hold" else 1
    for cell in ("g22x1", "g33x1"):
        count = sum(name.startswith(cell + "_") for name in instances(deck))
        assert count == INSTANCES[cell][column], cell


# Cells not drawn yet take stub schematics with their ports
@pytest.mark.parametrize("bench", ["hold", "flip"])
def test_later_cells_have_their_instance_count(tmp_path, bench):
    later = ("g22x2", "g23x1", "g24w2x1")
    generator = project_copy(tmp_path, {cell: port_stub(cell) for cell in later})
    deck = generated(tmp_path, bench, *later, generator=generator)
    column = 0 if bench == "hold" else 1
    for cell in later:
        count = sum(name.startswith(cell + "_") for name in instances(deck))
        assert count == INSTANCES[cell][column], cell


# Levels are read at 0 ns, in the hold state at 3 ns, and at the end
MOMENTS = (0, 3, 1000)


@pytest.mark.parametrize("cell", ["g22x1", "g33x1", "g23x1", "g24w2x1"])
def test_hold_instances_start_at_a_rail_and_end_in_a_hold_state(tmp_path, cell):
    generator = project_copy(tmp_path, {cell: port_stub(cell)})
    deck = generated(tmp_path, "hold", cell, generator=generator)
    pins = list(GATES[cell][1])
    seen = {"1": [], "0": []}
    for name in instances(deck):
        start, state = re.fullmatch(rf"{cell}_hold([01])_([01]+)", name).groups()
        first, held, last = (levels_at(deck, name, time) for time in MOMENTS)
        assert sorted(first) == sorted(pins)
        assert set(first.values()) == {int(start)}, name
        assert held == last, name
        assert is_hold_state(cell, last), name
        assert "".join(str(last[pin]) for pin in pins) == state
        seen[start].append(state)
        assert f"meas tran {name} {'min' if start == '1' else 'max'} v({name}_O)" in deck
    assert sorted(seen["1"]) == sorted(seen["0"]) == expected_hold_states(cell)


# The settling run reads every hold instance at its end, after picosecond
# first steps, so the move at 1 ns is resolved.
def test_settling_run_reads_every_hold_instance(tmp_path):
    deck = generated(tmp_path, "hold", "g22x1", "g33x1")
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert runs == [("10p", "100.001u", "1u"), ("10p", "1000", "1")]
    names = instances(deck)
    assert len(names) == INSTANCES["g22x1"][0] + INSTANCES["g33x1"][0]
    for name in names:
        assert f"meas tran {name}_settled find v({name}_O) at=1000" in deck
        cell, start = re.fullmatch(r"(g\w+?)_hold([01])_[01]+", name).groups()
        compose = re.search(rf"^compose {cell}_hold{start}_cases values (.*)$", deck,
                            re.MULTILINE)
        assert f"$&tran1.{name} $&{name}_settled" in compose.group(1)


@pytest.mark.parametrize("cell", ["g22x1", "g33x1", "g23x1", "g24w2x1"])
def test_flip_instances_leave_a_hold_state(tmp_path, cell):
    generator = project_copy(tmp_path, {cell: port_stub(cell)})
    deck = generated(tmp_path, "flip", cell, generator=generator)
    pins = list(GATES[cell][1])
    set_cases, reset_cases = [], []
    for name in instances(deck):
        first, held, last = (levels_at(deck, name, time) for time in MOMENTS)
        state = "".join(str(held[pin]) for pin in pins)
        assert is_hold_state(cell, held), name
        moved = {pin for pin in pins if last[pin] != held[pin]}
        if name.startswith(f"{cell}_set_"):
            assert name == f"{cell}_set_{state}_{''.join(moved)}"
            assert set(first.values()) == {0}, name
            assert len(moved) == 1 and weighted_sum(cell, last) >= GATES[cell][0], name
            set_cases.append((state, moved.pop()))
        else:
            assert name == f"{cell}_reset_{state}"
            assert set(first.values()) == {1}, name
            assert not any(last.values()), name
            reset_cases.append(state)
        assert re.search(rf"^c{name}_O {name}_O 0 5f$", deck, re.MULTILINE), name

    expected_sets = []
    for state in expected_hold_states(cell):
        held = dict(zip(pins, map(int, state)))
        for pin in pins:
            if not held[pin] and weighted_sum(cell, {**held, pin: 1}) >= GATES[cell][0]:
                expected_sets.append((state, pin))
    assert sorted(set_cases) == sorted(expected_sets)
    assert sorted(reset_cases) == expected_hold_states(cell)


# ==============================================================================
# Worst case over the hold states and flip cases
# ==============================================================================

# Constant levels stand in for the measured cases, so the nested min and max
# that the decks print are checked with the worst first, in the middle and last.
@pytest.mark.parametrize("levels", [(0.4, 0.9, 1.3), (1.3, 0.4, 0.9), (0.9, 1.3, 0.4)])
def test_worst_case_is_picked_in_any_order(tmp_path, levels):
    names = [f"case{index}" for index in range(len(levels))]
    result = tcl_script(tmp_path, f"""
        puts [decks::nested min {{{' '.join(names)}}}]
        puts [decks::nested max {{{' '.join(names)}}}]""")
    assert result.returncode == 0, result.stderr
    least, greatest = result.stdout.splitlines()

    lines = ["* worst case pick", ".param vdd=1.6"]
    for name, level in zip(names, levels):
        lines += [f"v{name} {name} 0 {level}", f"r{name} {name} 0 1k",
                  f".meas tran {name} max v({name})"]
    lines += [f".meas tran least param='{least}/vdd'",
              f".meas tran greatest param='1 - {greatest}/vdd'",
              ".tran 1n 10n", ".control", "set num_threads=1", ".endc", ".end"]
    (tmp_path / "pick.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    values = figures(run.stdout)
    assert number(values, "least") == pytest.approx(min(levels) / 1.6, rel=1e-4)
    assert number(values, "greatest") == pytest.approx(1 - max(levels) / 1.6, rel=1e-4)


# The hold figures pick from transient and DC cases held in two plots, so
# the pick is checked with the worst in each plot and in each place.
@pytest.mark.parametrize("levels", [
    ((0.4, 0.9), (1.3, 1.1)),
    ((1.3, 0.9), (1.1, 0.4)),
    ((0.9, 1.3), (0.4, 1.1)),
    ((1.1, 1.3), (0.9, 0.4)),
])
def test_hold_figure_picks_the_worst_over_both_plots(tmp_path, levels):
    (first, second), (third, fourth) = levels
    names = ["tran1.case0", "tran1.case1", "case2", "case3"]
    result = tcl_script(tmp_path, f"""
        puts [join [decks::hold_figure least 1 {{{' '.join(names)}}}] \\n]
        puts [join [decks::hold_figure greatest 0 {{{' '.join(names)}}}] \\n]""")
    assert result.returncode == 0, result.stderr
    lines = ["* worst case pick over two plots", "vsupply vdd 0 1.6",
             "rsupply vdd 0 1k", ".control", "set num_threads=1",
             "tran 1n 2n", f"let case0 = {first}", f"let case1 = {second}",
             "tran 1n 2n", f"let case2 = {third}", f"let case3 = {fourth}",
             "let supply = v(vdd)[0]", result.stdout, ".endc", ".end"]
    (tmp_path / "pick.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert "Error" not in run.stdout + run.stderr
    values = figures(run.stdout)
    every = (first, second, third, fourth)
    assert number(values, "least") == pytest.approx(min(every) / 1.6, rel=1e-4)
    assert number(values, "greatest") == pytest.approx(1 - max(every) / 1.6, rel=1e-4)


# ==============================================================================
# Decks in ngspice at ss, on schematics and cases
# ==============================================================================

def test_schematic_g22x1_holds_and_flips(tmp_path):
    log = run_ngspice(tmp_path, generated(tmp_path, "hold", "g22x1"),
                      ROOT / "cdl" / "g22x1.cdl")
    assert "Error" not in log
    values = figures(log)
    for start, pick in (("1", min), ("0", max)):
        cases = [number(values, f"g22x1_hold{start}_{state}{run}")
                 for state in ("01", "10") for run in ("", "_settled")]
        figure = number(values, f"g22x1_hold{start}")
        worst = pick(cases) / SS["vdd"]
        assert figure == pytest.approx(worst if start == "1" else 1 - worst, rel=1e-4)
        assert figure > 0.9
        for state in ("01", "10"):
            level = number(values, f"g22x1_hold{start}_{state}_settled") / SS["vdd"]
            assert level == pytest.approx(float(start), abs=1e-3)

    log = run_ngspice(tmp_path, generated(tmp_path, "flip", "g22x1"),
                      ROOT / "cdl" / "g22x1.cdl")
    assert "Error" not in log
    values = figures(log)
    for kind, cases in (("set", ("01_a", "10_b")), ("reset", ("01", "10"))):
        slowest = max(number(values, f"g22x1_{kind}_{case}") for case in cases)
        figure = number(values, f"g22x1_{kind}_ns")
        assert figure == pytest.approx(slowest * 1e9, rel=1e-4)
        assert 0 < figure < 5


def test_keeper_cut_from_o_fails_hold1(tmp_path):
    log = run_ngspice(tmp_path, generated(tmp_path, "hold", "g22x1"),
                      CASES / "bench_g22x1_keeper_gate_grounded.sp")
    values = figures(log)
    assert number(values, "g22x1_hold1") < 0.9
    assert number(values, "g22x1_hold0") > 0.9


# O of a g22x1 with no keeper at each hold state, by an operating point.
# With nothing to hold, Z has one DC level, so this second simulation needs
# no continuation.
def operating_levels(tmp_path, corner):
    lines = ["* g22x1 with no keeper at its hold states", "vsupply vdd 0 {vdd}"]
    for state in ("01", "10"):
        lines.append(f"x{state} a{state} b{state} 0 0 vdd vdd o{state} g22x1")
        for pin, bit in zip("ab", state):
            lines.append(f"v{pin}{state} {pin}{state} 0 {'{vdd}' if bit == '1' else 0}")
    lines += [".control", "set num_threads=1", "op",
              'echo "level01 = $&v(o01)"', 'echo "level10 = $&v(o10)"', ".endc", ".end"]
    values = figures(run_ngspice(tmp_path, "\n".join(lines) + "\n",
                                 CASES / "bench_g22x1_no_keeper.sp", corner))
    return {state: number(values, f"level{state}") for state in ("01", "10")}


# With no keeper, Z sits between two off stacks at a level that the inputs
# set. The transient still holds within 1 % for 100 us, but the settled run
# loses a held state, and its levels are those of the operating point.
@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_no_keeper_fails_hold(tmp_path, corner):
    log = run_ngspice(tmp_path, generated(tmp_path, "hold", "g22x1"),
                      CASES / "bench_g22x1_no_keeper.sp", corner)
    assert "Error" not in log
    values = figures(log)
    assert min(number(values, "g22x1_hold1"), number(values, "g22x1_hold0")) < 0.1

    vdd = corner["vdd"]
    levels = operating_levels(tmp_path, corner)
    for state in ("01", "10"):
        assert number(values, f"g22x1_hold1_{state}") / vdd > 0.98
        assert number(values, f"g22x1_hold0_{state}") / vdd < 0.02
        for start in ("1", "0"):
            settled = number(values, f"g22x1_hold{start}_{state}_settled")
            assert settled == pytest.approx(levels[state], abs=0.01 * vdd), (start, state)


# noopiter skips the first Newton solve of an operating point and goes
# straight to gmin stepping, which releases any .nodeset. Both transients
# start from the unique set or reset state and carry it into the hold
# state, so the figures must not move.
@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_forced_gmin_stepping_keeps_the_hold(tmp_path, corner):
    cells = ("g22x1", "g33x1")
    deck = generated(tmp_path, "hold", *cells)
    netlist = tmp_path / "cells.cdl"
    netlist.write_text("".join((ROOT / "cdl" / f"{cell}.cdl").read_text() for cell in cells))
    plain = run_ngspice(tmp_path, deck, netlist, corner)
    forced = run_ngspice(tmp_path, deck, netlist, corner, OPTIONS + " noopiter")
    assert "Error" not in plain + forced
    assert plain.count("Starting dynamic gmin stepping") == 0
    assert forced.count("Starting dynamic gmin stepping") == 2

    before, after = figures(plain), figures(forced)
    for cell in cells:
        names = [name for name in before if name.startswith(f"{cell}_hold")]
        assert len(names) == 2 + 4 * len(expected_hold_states(cell))
        for name in names:
            assert number(after, name) == pytest.approx(number(before, name), abs=1e-4), name
            if name.endswith("_settled"):
                start = re.fullmatch(rf"{cell}_hold([01])_[01]+_settled", name).group(1)
                assert number(after, name) / corner["vdd"] == pytest.approx(int(start),
                                                                             abs=1e-3)
        assert number(after, f"{cell}_hold1") > 0.98
        assert number(after, f"{cell}_hold0") > 0.98


@pytest.mark.parametrize("side, figure", [("nmos", "g22x1_reset_ns"),
                                          ("pmos", "g22x1_set_ns")])
def test_keeper_too_strong_fails_flip(tmp_path, side, figure):
    log = run_ngspice(tmp_path, generated(tmp_path, "flip", "g22x1"),
                      CASES / f"bench_g22x1_strong_{side}_keeper.sp")
    assert figures(log)[figure] == "failed"
    assert re.search(r"^Error: measure\s+g22x1_", log, re.MULTILINE)
