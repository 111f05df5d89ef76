# ==============================================================================
# test_icarus.py   Icarus runs of the dual-rail comparator
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "block" / "icarus.tcl"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
COMPARATOR = ROOT / "block" / "cmp4_dr.v"
XOR = ROOT / "block" / "xor_dr.v"
NOVY = CASES / "cmp4_dr_novy.v"
UNBUFFERED = CASES / "cmp4_dr_unbuffered_veq.v"
FIRST = CASES / "cmp4_dr_first.v"
MODELS = {cell: ROOT / "verilog" / f"{cell}.v"
          for cell in ("g12x1", "g13x1", "g22x1", "g22x2", "g33x1", "g23x1", "g24w2x1",
                       "invx1", "bufx2", "tiehl")}
# Cell instances of the comparator, and the delay rows of those that have
# an output delay (all but the tie)
CELLS = 65
INSTANCES = 64

FAILURE = re.compile(r"^icarus\.tcl: (?:exhaustive|random): (?:seed (\d+) )?"
                     r"cycle (\d+) a=([01]{4}) b=([01]{4}): (.+)$")


def icarus(run, outdir, files, options=(), script=SCRIPT, cwd=None):
    return subprocess.run(["tclsh", str(script), run, *options, str(outdir), *map(str, files)],
                          cwd=cwd or ROOT, capture_output=True, text=True, timeout=300)


def design(netlist=COMPARATOR, **models):
    files = dict(MODELS, **models)
    return [netlist, XOR, *files.values()]


def failures(stdout):
    return [FAILURE.match(line) for line in stdout.splitlines() if FAILURE.match(line)]


def edited(source, destination, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    destination.write_text(text.replace(old, new))
    return destination


def vvp(outdir, *arguments):
    return subprocess.run(["vvp", "-n", str(outdir / "bench.vvp"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def latencies(log):
    found = {}
    for wave, cycle, latency in re.findall(r"^(data|null) (\d+) (\d+)", log, re.MULTILINE):
        found[(wave, int(cycle))] = int(latency)
    return found


# Each run starts in an empty folder of its own, so a file written outside
# the output folder shows.
def run_apart(factory, name, run, files, options=()):
    base = factory.mktemp(name)
    (base / "cwd").mkdir()
    result = icarus(run, base / "out", files, options, cwd=base / "cwd")
    return base, result


# ------------------------------------------------------------------------------
# Comparator with vy
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def exhaustive_run(tmp_path_factory):
    return run_apart(tmp_path_factory, "exhaustive", "exhaustive", design())


@pytest.fixture(scope="module")
def random_run(tmp_path_factory):
    return run_apart(tmp_path_factory, "random", "random", design(), ("-seeds", "50"))


def test_exhaustive_passes(exhaustive_run):
    base, result = exhaustive_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "icarus.tcl: exhaustive: 256 of 256 pairs right\n"
    assert result.stderr == ""


# The VCD for OpenSTA's power holds every net of the comparator, and the run
# still judges the comparator as without it.
def test_exhaustive_writes_a_vcd(tmp_path):
    vcd = tmp_path / "vcd" / "exhaustive.vcd"
    result = icarus("exhaustive", tmp_path / "out", design(), ("-vcd", str(vcd)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "icarus.tcl: exhaustive: 256 of 256 pairs right\n"
    text = vcd.read_text()
    assert "$scope module icarus_bench $end" in text
    assert "$scope module dut $end" in text
    assert "$scope module u_x0 $end" in text
    assert re.search(r"^\$var wire 1 \S+ done \$end$", text, re.MULTILINE)


def test_random_passes(random_run):
    base, result = random_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "icarus.tcl: random: 50 seeds x 150 cycles, 0 failures\n"
    assert result.stderr == ""


@pytest.mark.parametrize("fixture", ["exhaustive_run", "random_run"])
def test_runs_write_only_in_their_folder(fixture, request):
    base, result = request.getfixturevalue(fixture)
    assert sorted(path.name for path in base.iterdir()) == ["cwd", "out"]
    assert list((base / "cwd").iterdir()) == []
    assert not list((base / "out").glob("*.tmp"))


def test_every_net_is_checked(random_run):
    base, result = random_run
    bench = (base / "out" / "bench.v").read_text()
    checked = re.findall(r"if \(dut\.(\S+) !== 1'b0\)", bench)
    assert len(checked) == len(set(checked)) == 63
    for net in ("eq_0", "eq_1", "eqr_1", "done", "y_1", "vy", "done_c", "u_x0.and1_0",
                "u_x3.z_c3"):
        assert net in checked
    # ko is high whenever done is low, and the bench awaits it apart; the
    # tie's nets are constant
    assert "ko" not in checked and "hi" not in checked and "lo" not in checked


# ------------------------------------------------------------------------------
# Comparator without vy
# ------------------------------------------------------------------------------

# When this was written 8 of 50 seeds failed (1, 8, 11, 15, 17, 26, 38 and
# 43), each time with y_1 high when done fell. Only a != b in bit 3 alone
# leaves y_1 unread, and a cycle fails when the fall of y_1 draws a longer
# delay than a v_i, done_x012 and done falling in series. The event
# simulation of design review R14 failed 237 of 300 seeds.
def test_random_fails_without_vy(tmp_path):
    result = icarus("random", tmp_path / "out", design(NOVY))
    assert result.returncode == 1
    summary = re.fullmatch(r"icarus\.tcl: random: 50 seeds x 150 cycles, (\d+) failures, "
                           r"(\d+) of 50 seeds failed",
                           result.stdout.splitlines()[-1])
    assert summary, result.stdout
    found = failures(result.stdout)
    assert len(found) == int(summary[1]) >= 1
    assert len({match[1] for match in found}) == int(summary[2]) >= 1
    for match in found:
        a, b = int(match[3], 2), int(match[4], 2)
        assert match[5] == "high when done fell: y_1=1"
        assert a ^ b == 0b1000
    assert result.stderr == ""


# ------------------------------------------------------------------------------
# Full comparator with veq before the buffers, and the first comparator
# ------------------------------------------------------------------------------

# With veq on the rails before the eq buffers, done can rise before an eq
# port is valid or fall while one is still high. When this was written 132
# of 200 seeds failed (make check-icarus seeds); the event simulation of
# design review R19 failed 183 of 300.
def test_random_fails_with_unbuffered_veq(tmp_path):
    result = icarus("random", tmp_path / "out", design(UNBUFFERED))
    assert result.returncode == 1
    summary = re.fullmatch(r"icarus\.tcl: random: 50 seeds x 150 cycles, (\d+) failures, "
                           r"(\d+) of 50 seeds failed",
                           result.stdout.splitlines()[-1])
    assert summary, result.stdout
    found = failures(result.stdout)
    assert len(found) == int(summary[1]) >= 1
    for match in found:
        assert (match[5].startswith("high when done fell: eq_")
                or re.fullmatch(r"eq_1=\S eq_0=\S when done rose, expected .*", match[5])), match[5]


@pytest.mark.parametrize("run", ["exhaustive", "random"])
def test_first_comparator_still_passes(tmp_path, run):
    result = icarus(run, tmp_path / "out", design(FIRST))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] in (
        "icarus.tcl: exhaustive: 256 of 256 pairs right",
        "icarus.tcl: random: 50 seeds x 150 cycles, 0 failures")


# ko driven by a buffer follows done instead of its complement, and ko tied
# to the tie's LO never rises.
def test_ko_equal_to_done_fails(tmp_path):
    netlist = edited(COMPARATOR, tmp_path / "cmp4_dr.v", "invx1   u_done_ko     (.a(done), .O(ko));",
                     "bufx2   u_done_ko     (.a(done), .O(ko));")
    result = icarus("exhaustive", tmp_path / "out", design(netlist))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "icarus.tcl: exhaustive: start: ko went to 0 while done was 0"
    assert "icarus.tcl: exhaustive: cycle 1 a=0000 b=0000: ko went to 1 while done was 1" in lines
    assert lines[-1] == "icarus.tcl: exhaustive: 0 of 256 pairs right"


def test_ko_stuck_low_fails(tmp_path):
    netlist = edited(COMPARATOR, tmp_path / "cmp4_dr.v", "invx1   u_done_ko     (.a(done), .O(ko));",
                     "g12x1   u_done_ko     (.a(lo), .b(lo), .O(ko));")
    result = icarus("exhaustive", tmp_path / "out", design(netlist))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert any(re.fullmatch(r"icarus\.tcl: exhaustive: start: ko stayed 0, not 1, for \d+ ps "
                            r"after done moved", line) for line in lines), lines[:3]
    assert lines[-1] == "icarus.tcl: exhaustive: 0 of 256 pairs right"


# ------------------------------------------------------------------------------
# Planted bugs
# ------------------------------------------------------------------------------

def patched_script(tmp_path, fault):
    copy = tmp_path / "copy"
    (copy / "tcl" / "block").mkdir(parents=True)
    shutil.copy2(SCRIPT, copy / "tcl" / "block" / "icarus.tcl")
    with open(FAULTS / fault) as patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch,
                                 capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "tcl" / "block" / "icarus.tcl"


def test_wrong_expectation_fails(tmp_path):
    script = patched_script(tmp_path, "icarus_wrong_expectation.patch")
    result = icarus("exhaustive", tmp_path / "out", design(), script=script)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "icarus.tcl: exhaustive: 0 of 256 pairs right"
    found = failures(result.stdout)
    assert len(found) == 256
    for match in found:
        equal = match[3] == match[4]
        assert match[5] == (f"eq_1={int(equal)} eq_0={int(not equal)} when done rose, "
                            f"expected eq_1={int(not equal)} eq_0={int(equal)}")


def test_annotation_dropped_fails(tmp_path):
    script = patched_script(tmp_path, "icarus_annotation_dropped.patch")
    result = icarus("random", tmp_path / "out", design(), script=script)
    assert result.returncode == 1
    dropped = [line for line in result.stdout.splitlines()
               if line.startswith("icarus.tcl: random: table delays did not take: ")]
    assert len(dropped) == 8, result.stdout
    assert all(" after 0 ps, " in line for line in dropped), dropped


# ------------------------------------------------------------------------------
# Delays of each event
# ------------------------------------------------------------------------------

# Rows of a delay table as {PATH.PIN: (address, delays)}, each row named by
# the comment above it
def read_table(path):
    rows = {}
    comment = None
    for line in path.read_text().splitlines():
        if line.startswith("// "):
            comment = line[3:]
        elif line.startswith("@"):
            address, *entries = line.split()
            rows[comment] = (int(address[1:], 16), [int(entry, 16) for entry in entries])
    return rows


def write_table(path, rows):
    lines = []
    for label, (address, entries) in rows.items():
        lines += [f"// {label}", f"@{address:x} " + " ".join(f"{entry:x}" for entry in entries)]
    path.write_text("\n".join(lines) + "\n")


def test_table_has_a_row_for_every_cell_output(random_run):
    base, result = random_run
    out = base / "out"
    probe = read_table(out / "probe.dly")
    seed = read_table(out / "seed_001.dly")
    assert list(probe) == list(seed)
    assert len(seed) == INSTANCES
    assert "u_x0.u_z_z_0.O" in seed and list(seed)[-1] == "u_done_ko.O"
    # the tie's outputs are constant and take no delay
    assert not any(label.startswith("u_done_lo.") for label in seed)
    stride = len(seed["u_x0.u_and1_and1_0.O"][1])
    assert stride == 3 * 150 + 1
    assert [address for address, entries in seed.values()] == \
        [row * stride for row in range(INSTANCES)]
    assert all(len(entries) == stride for address, entries in seed.values())

    # a fresh draw of 1 to 100 units for each event, and rows that differ
    draws = [entry for address, entries in seed.values() for entry in entries]
    assert min(draws) == 1 and max(draws) == 100
    assert all(len(set(entries)) > 90 for address, entries in seed.values())
    assert len({tuple(entries[:10]) for address, entries in seed.values()}) == INSTANCES
    assert read_table(out / "seed_002.dly") != seed


# Every cell of the probe rises in 1 ns and falls in 0.37 ns.
def test_probe_counts_whole_cell_delays(random_run):
    base, result = random_run
    found = latencies((base / "out" / "probe.log").read_text())
    assert len(found) == 9
    for (wave, cycle), latency in found.items():
        if cycle == 0:
            continue
        step = 1000 if wave == "data" else 370
        assert latency % step == 0 and latency // step >= 3, (wave, cycle, latency)


# Every event takes 0.2 ns but two: the first rise of x0_0 takes 20 ns and
# the second fall of done 30 ns. Probe cycle 1 is a = b = 0, cycle 2 a = 0101
# against b = 1010 and cycle 3 a = b = 1111.
def test_large_delay_of_one_event_shows(random_run, tmp_path):
    base, result = random_run
    out = base / "out"
    rows = read_table(out / "probe.dly")
    rows = {label: (address, [20] * len(entries)) for label, (address, entries) in rows.items()}
    rows["u_x0.u_z_z_0.O"][1][1] = 2000
    rows["u_done_done.O"][1][4] = 3000
    table = tmp_path / "slow.dly"
    write_table(table, rows)

    slow = f"+delays={table}"
    stimulus = f"+stimulus={out / 'probe.stim'}"
    wide = vvp(out, stimulus, slow, "+bound=100000")
    assert wide.returncode == 0 and wide.stderr == ""
    assert wide.stdout.splitlines()[0] == "delays read"
    assert wide.stdout.splitlines()[-1] == "end 4"
    found = latencies(wide.stdout)

    assert 20000 <= found[("data", 1)] < 25000
    for cycle in (2, 3, 4):
        assert found[("data", cycle)] < 5000
    assert 30000 <= found[("null", 2)] < 35000
    for cycle in (1, 3, 4):
        assert found[("null", cycle)] < 5000

    # just within and just past the bound
    within = vvp(out, stimulus, slow, f"+bound={found[('null', 2)]}")
    assert within.stdout.splitlines()[-1] == "end 4"
    past = vvp(out, stimulus, slow, f"+bound={found[('null', 2)] - 1}")
    assert past.stdout.splitlines()[-1] == "timeout 2 3"


# A row with fewer delays than its events stops the bench.
def test_short_row_stops_the_bench(random_run, tmp_path):
    base, result = random_run
    out = base / "out"
    rows = read_table(out / "probe.dly")
    address, entries = rows["u_done_ko.O"]
    rows["u_done_ko.O"] = (address, entries[:3])
    table = tmp_path / "short.dly"
    write_table(table, rows)
    run = vvp(out, f"+stimulus={out / 'probe.stim'}", f"+delays={table}", "+bound=100000")
    assert run.stdout.splitlines()[-1] == f"error no delay for event 3 of row {INSTANCES - 1}"


# The stage alone, on a table of its own: a pulse of 50 ps whose rise draws
# 1 ns and whose fall draws 10 ps comes out in order and 10 ps wide, where
# an inertial delay would drop it. The next event takes its own delay again.
def test_stage_passes_a_short_pulse_in_order(random_run, tmp_path):
    base, result = random_run
    bench = (base / "out" / "bench.v").read_text()
    stage = re.search(r"^module icarus_delay .*?^endmodule$", bench, re.MULTILINE | re.DOTALL)[0]
    size = re.search(r"reg +\[11:0\] delays \[0:(\d+)\];", bench)[1]
    top = tmp_path / "pulse.v"
    top.write_text(f"""`timescale 1ps / 1ps
module icarus_bench;
    reg  [11:0] delays [0:{size}];
    reg  i;
    wire o;
    icarus_delay stage (.i(i), .o(o));
    always @(o) $display("%0d %b", $time, o);
    initial begin
        delays[0] = 1; delays[1] = 100; delays[2] = 1; delays[3] = 5;
        #1 i = 0;
        #99 i = 1;
        #50 i = 0;
        #2000 i = 1;
        #2000 $finish(0);
    end
endmodule
{stage}
""")
    program = tmp_path / "pulse.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(program), str(top)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0 and compiled.stdout + compiled.stderr == ""
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert run.stdout.splitlines() == ["11 0", "1100 1", "1110 0", "2200 1"]


# ------------------------------------------------------------------------------
# Bound on done
# ------------------------------------------------------------------------------

# The tie has no specify block.
def largest_delay(path):
    return max((float(value) for pair in re.findall(r"=> O\) = \(([^)]*)\)", path.read_text())
                for value in pair.split(",")), default=0.0)


# done waits for eq_1 in place of veq, so it never rises for a != b. The
# bound is the largest specify delay once for every cell: of g24w2x1, as
# built, and of a slowed g12x1, the first instance, below. The slowed g12x1
# also drives veq, which done no longer waits for, so veq is still unknown
# when done first falls.
@pytest.mark.parametrize("slow", [False, True], ids=["as_built", "g12x1_slowed"])
def test_done_never_rising_stops_the_run(tmp_path, slow):
    netlist = edited(COMPARATOR, tmp_path / "cmp4_dr.v", ".b(veq)", ".b(eq_1)")
    models = {}
    if slow:
        text = MODELS["g12x1"].read_text()
        path = re.search(r"\(a => O\) = \(([0-9.]+), [0-9.]+\)", text)
        models["g12x1"] = edited(MODELS["g12x1"], tmp_path / "g12x1.v", path.group(0),
                                 f"(a => O) = ({path.group(1)}, 0.9000000)")
    largest = max(largest_delay(path) for path in dict(MODELS, **models).values())
    assert (largest == 0.9) == slow
    bound = math.ceil(CELLS * largest * 1000)

    result = icarus("exhaustive", tmp_path / "out", design(netlist, **models))
    assert result.returncode == 1
    start = ["icarus.tcl: exhaustive: start: high when done fell: veq=x"] if slow else []
    assert result.stdout.splitlines() == start + [
        f"icarus.tcl: exhaustive: cycle 2 a=0000 b=0001: done did not rise within {bound} ps "
        f"of the last DATA input, the run stops here",
        "icarus.tcl: exhaustive: 1 of 256 pairs right",
    ]


# ------------------------------------------------------------------------------
# Input that must stop the run
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    absent = tmp_path / "absent.v"
    result = icarus("exhaustive", tmp_path / "out", design(absent))
    assert result.returncode == 1
    assert result.stderr.strip() == f"icarus.tcl: cannot read {absent}"
    assert not (tmp_path / "out").exists()


def test_missing_model_fails(tmp_path):
    files = [COMPARATOR, XOR, MODELS["g12x1"], MODELS["g22x1"], MODELS["g22x2"], MODELS["g33x1"]]
    result = icarus("random", tmp_path / "out", files)
    assert result.returncode == 1
    assert result.stderr.strip() == "icarus.tcl: no model of g13x1, instance u_x0.u_and2_and2_0"


def test_garbled_model_fails_to_compile(tmp_path):
    model = edited(MODELS["g22x1"], tmp_path / "g22x1.v", "endtable", "endtabel")
    result = icarus("exhaustive", tmp_path / "out", design(g22x1=model))
    assert result.returncode == 1
    assert result.stderr.startswith("icarus.tcl: iverilog failed on ")
    assert f"{model}:31: syntax error" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("source, old, new, message", [
    (XOR, "    wire   z_c2;\n", "",
     "xor_dr.v:33: net z_c2 of u_z_z_c2 is not declared in xor_dr"),
    (XOR, ".O(and2_c1));", ".O(and2_c1))",
     "xor_dr.v:31: '.O(and2_c1)) g22x2 u_and2_and2_c2 (.a(i1_0)' is not a connection .PIN(NET)"),
    (XOR, "endmodule", "", "xor_dr.v: module xor_dr has no endmodule"),
    (XOR, "    wire   z_c3;\n", "    wire   z_c3;\n    assign z_c3 = 1'b0;\n",
     "xor_dr.v:25: not a structural statement: assign z_c3 = 1'b0"),
    (COMPARATOR, "output eq_0, eq_1, done, ko;", "output eq_0, eq_1, ko;\n    wire   done;",
     "cmp4_dr.v:32: port done of cmp4_dr is declared as a wire"),
], ids=["undeclared_net", "lost_semicolon", "no_endmodule", "assign", "port_as_wire"])
def test_garbled_netlist_fails(tmp_path, source, old, new, message):
    netlist = edited(source, tmp_path / source.name, old, new)
    files = design(netlist) if source == COMPARATOR else [COMPARATOR, netlist, *MODELS.values()]
    result = icarus("exhaustive", tmp_path / "out", files)
    assert result.returncode == 1
    assert result.stderr.strip() == f"icarus.tcl: {tmp_path}/{message}"
    assert not (tmp_path / "out").exists()


def test_other_ports_fail(tmp_path):
    netlist = tmp_path / "cmp4_dr.v"
    netlist.write_text(COMPARATOR.read_text().replace("a3_", "c3_"))
    result = icarus("exhaustive", tmp_path / "out", design(netlist))
    assert result.returncode == 1
    assert "icarus.tcl: cmp4_dr has inputs a0_0, a0_1, a1_0, a1_1, a2_0, a2_1, b0_0" in result.stderr
    assert "not a0_0 to b3_1 and eq_0, eq_1, done" in result.stderr


def test_no_comparator_fails(tmp_path):
    result = icarus("exhaustive", tmp_path / "out", [XOR, *MODELS.values()])
    assert result.returncode == 1
    assert result.stderr.strip() == "icarus.tcl: no module cmp4_dr in the netlists"


def test_unknown_simulator_output_fails(tmp_path):
    model = edited(MODELS["g12x1"], tmp_path / "g12x1.v", "endmodule",
                   "initial $display(\"g12x1 ready\");\nendmodule")
    result = icarus("exhaustive", tmp_path / "out", design(g12x1=model))
    assert result.returncode == 1
    assert result.stderr.strip() == (f"icarus.tcl: {tmp_path}/out/exhaustive.log: "
                                     f"unrecognised simulator output: g12x1 ready")


def test_run_ending_early_fails(tmp_path):
    model = edited(MODELS["g12x1"], tmp_path / "g12x1.v", "endmodule",
                   "initial #1000 $finish(0);\nendmodule")
    result = icarus("exhaustive", tmp_path / "out", design(g12x1=model))
    assert result.returncode == 1
    assert re.fullmatch(rf"icarus\.tcl: {tmp_path}/out/exhaustive\.log: run ended before "
                        r"all 256 cycles, at cycle \d+", result.stderr.strip()), result.stderr


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    (("-seeds", "49"), "icarus.tcl: -seeds takes a whole number of at least 50, not '49'"),
    (("-seeds", "5O"), "icarus.tcl: -seeds takes a whole number of at least 50, not '5O'"),
], ids=["49_seeds", "not_a_number"])
def test_too_few_seeds_refused(tmp_path, options, message):
    result = icarus("random", tmp_path / "out", design(), options)
    assert result.returncode == 2
    assert result.stderr.strip() == message
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments", [
    ["sweep", "out", str(COMPARATOR)],
    ["exhaustive", "-seeds", "60", "out", str(COMPARATOR)],
    ["random", "-vcd", "run.vcd", "out", str(COMPARATOR)],
    ["random", "out"],
], ids=["unknown_run", "seeds_of_exhaustive", "vcd_of_random", "no_file"])
def test_usage(tmp_path, arguments):
    result = subprocess.run(["tclsh", str(SCRIPT), *arguments], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.startswith(
        "usage: tclsh tcl/block/icarus.tcl exhaustive ?-vcd FILE? OUTDIR VERILOG...")
    assert list(tmp_path.iterdir()) == []


def test_make_target_runs_both_on_logic_cells():
    result = subprocess.run(["make", "-n", "--no-print-directory", "check-icarus"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    models = " ".join(f"build/verilog/{cell}.v" for cell in ("g22x1", "g33x1", "g12x1", "g13x1"))
    commands = " ".join(result.stdout.replace("\\\n", " ").split())
    assert (f"tclsh tcl/block/icarus.tcl exhaustive build/icarus/exhaustive "
            f"block/cmp4_dr.v build/block/xor_dr.v {models}") in commands
    assert (f"tclsh tcl/block/icarus.tcl random -seeds 200 build/icarus/random "
            f"block/cmp4_dr.v build/block/xor_dr.v {models}") in commands
