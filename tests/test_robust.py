# ==============================================================================
# test_robust.py   robust paths of dual-rail networks
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "block" / "robust.tcl"
TABLE = ROOT / "tcl" / "blocks.tcl"
CASES = Path("tests") / "cases"
DELAY_RUN = Path("tests") / "fixtures" / "xor_delay_run.blif"
XOR = Path("block") / "xor_dr.v"
COMPARATOR = Path("block") / "cmp4_dr.v"
BLOCKS = ["and2_robust", "and2_eager", "or2_robust", "or2_eager", "xor2_robust"]

VERDICT = re.compile(r"^robust\.tcl: (\S+): (pass|FAIL), (?:(\d+) of )?(\d+) signals"
                     r"(?: each with a robust path| without a robust path: (.*)) "
                     r"\(blocks (\d+), eager (\d+), [0-9.]+ s\)$")
EARLY = re.compile(r"(\S+) rose early in (\d+), fell early in (\d+)")


def check(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# Blocks as name -> {class, sequences, inputs, outputs, early}, signals as
# name -> path text, and the verdict of one network's report
def report(stdout):
    blocks, signals, verdicts = {}, {}, []
    section = None
    for line in stdout.splitlines():
        if line.startswith("robust.tcl: "):
            section = None
            match = VERDICT.match(line)
            if match:
                verdicts.append(match)
            continue
        fields = line.split()
        if fields[:2] == ["block", "class"]:
            section = "blocks"
        elif fields[:3] == ["signal", "robust", "path"]:
            section = "signals"
        elif section == "blocks":
            name, kind, sequences = fields[:3]
            early = {rail: (int(rise), int(fall)) for rail, rise, fall in EARLY.findall(line)}
            blocks[name] = {"class": kind, "sequences": sequences, "early": early}
        elif section == "signals":
            signals[fields[0]] = line.split(None, 1)[1]
    assert len(verdicts) == 1, stdout
    return blocks, signals, verdicts[0]


def orphans(verdict):
    return verdict.group(5).split(", ") if verdict.group(5) else []


def table(body):
    script = (f"source {{{TABLE}}}\n"
              f"if {{[catch {{\n{body}\n}} message]}} {{puts stderr $message; exit 1}}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def classes(blocks):
    return {name: block["class"] for name, block in blocks.items()}


# ------------------------------------------------------------------------------
# Delay-run XOR
# ------------------------------------------------------------------------------

# The C-elements' hold is carried through every sequence, so the robust
# blocks are not taken for eager (design review R15).
@pytest.mark.parametrize("netlist", [DELAY_RUN, XOR])
def test_delay_run_xor_passes(netlist):
    result = check(netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == ""
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == {"and1": "eager", "and2": "robust", "z": "robust"}
    assert {name: block["sequences"] for name, block in blocks.items()} == \
        {"and1": "16", "and2": "16", "z": "16"}
    assert blocks["and1"]["early"] == {"and1_0": (8, 4)}
    assert verdict.group(2) == "pass"
    assert list(signals) == ["i1", "i2", "and1", "and2", "z"]
    assert signals["i1"] == signals["i2"] == "and2 -> z"
    assert signals["z"] == "output"
    assert (verdict.group(6), verdict.group(7)) == ("3", "1")


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def comparator_classes():
    expected = {}
    for bit in range(4):
        expected.update({f"x{bit}/and1": "eager", f"x{bit}/and2": "robust", f"x{bit}/z": "robust"})
    expected.update({"y": "eager", "eq": "eager", "done": "done"})
    return expected


@pytest.mark.parametrize("netlist", [COMPARATOR, CASES / "cmp4_dr_first.v"])
def test_comparator_passes(netlist):
    result = check("-lib", XOR, netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == comparator_classes()
    assert blocks["y"]["sequences"] == "288"
    assert blocks["y"]["early"] == {"y_0": (216, 108)}
    assert blocks["eq"]["early"] == {"eq_0": (8, 4)}
    assert verdict.group(2) == "pass"
    assert verdict.group(4) == "22"
    assert signals["y"] == "done"
    assert signals["a3"] == "x3/and2 -> x3/z -> done"


# Design review R14: without vy nothing but the eager eq block reads y.
def test_comparator_without_vy_fails_on_y():
    result = check("-lib", XOR, CASES / "cmp4_dr_novy.v")
    assert result.returncode == 1
    assert result.stderr == ""
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == comparator_classes()
    assert verdict.group(2) == "FAIL"
    assert orphans(verdict) == ["y"]
    assert signals["y"].startswith("none; paths: eq (eager)")


def test_comparator_needs_the_xor_module():
    result = check(COMPARATOR)
    assert result.returncode == 1
    assert re.search(r"block/cmp4_dr\.v:\d+: unknown cell 'xor_dr'", result.stderr)


def test_library_file_given_as_network_too():
    result = check("-lib", XOR, XOR, COMPARATOR)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": pass, ") == 2


# ------------------------------------------------------------------------------
# Blocks of block/dr against tcl/blocks.tcl
# ------------------------------------------------------------------------------

# check_blocks.tcl saw the eager rail rise early in 8 of 16 sequences in
# Icarus, those whose first input decides the gate.
@pytest.mark.parametrize("block", BLOCKS)
def test_block_class_agrees_with_table(block):
    result = check(Path("block") / "dr" / f"{block}.v")
    assert result.stderr == ""
    blocks, signals, verdict = report(result.stdout)
    style = table(f"puts [blocks::style {block}]")
    eager_rails = table(f"puts [blocks::eager_rails {block}]").split()
    gate = block.split("_")[0]
    assert classes(blocks) == {gate: style}
    assert sorted(blocks[gate]["early"]) == sorted(eager_rails)
    for rail in eager_rails:
        assert blocks[gate]["early"][rail][0] == 8


# An eager block alone has no robust path, by definition, so only the
# robust blocks pass on their own.
@pytest.mark.parametrize("block", BLOCKS)
def test_block_alone(block):
    result = check(Path("block") / "dr" / f"{block}.v")
    blocks, signals, verdict = report(result.stdout)
    if block.endswith("_robust"):
        assert result.returncode == 0
        assert verdict.group(2) == "pass"
    else:
        assert result.returncode == 1
        assert orphans(verdict) == ["a", "b"]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

CASE_FILES = sorted((ROOT / CASES).glob("robust_*"))


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.name)
def test_case_says_it_is_a_test_input(path):
    first = path.read_text().splitlines()[0]
    assert re.match(r"^(#|//) Test input written here for tests/test_robust\.py", first)


@pytest.mark.parametrize("case, lost, eager", [
    ("robust_orphan_inputs.blif", ["a", "b"], 1),
    ("robust_orphan_internal.v", ["s"], 1),
    ("robust_xor_and2_eager.blif", ["i1", "i2"], 2),
])
def test_orphan_fails(case, lost, eager):
    result = check(CASES / case)
    assert result.returncode == 1
    assert result.stderr == ""
    blocks, signals, verdict = report(result.stdout)
    assert verdict.group(2) == "FAIL"
    assert orphans(verdict) == lost
    assert int(verdict.group(7)) == eager
    for signal in lost:
        assert signals[signal].startswith("none; paths: ")
        assert "(eager)" in signals[signal]


# Just past the limit: the delay run's XOR with one block more relaxed.
def test_one_eager_block_cuts_the_only_robust_path():
    result = check(CASES / "robust_xor_and2_eager.blif")
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == {"and1": "eager", "and2": "eager", "z": "robust"}
    assert signals["i1"] == ("none; paths: and1 (eager) -> z (robust); "
                             "and2 (eager) -> z (robust)")
    assert signals["and1"] == signals["and2"] == "z"


@pytest.mark.parametrize("case", ["robust_two_paths_eager_first.blif",
                                  "robust_two_paths_robust_first.blif"])
def test_robust_path_beside_an_eager_one_passes(case):
    result = check(CASES / case)
    assert result.returncode == 0, result.stdout + result.stderr
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == {"p": "robust", "e": "eager", "r": "robust", "x": "robust"}
    assert signals["s"] == "r -> x"
    assert signals["a"] == signals["b"] == "p -> r -> x"
    assert verdict.group(4) == "7"


def test_two_path_cases_hold_the_same_network():
    def lines(name):
        return sorted(line for line in (ROOT / CASES / name).read_text().splitlines()
                      if line.startswith(".subckt"))
    eager_first = lines("robust_two_paths_eager_first.blif")
    robust_first = lines("robust_two_paths_robust_first.blif")
    assert eager_first == robust_first


def test_several_networks_each_reported():
    result = check(CASES / "robust_orphan_inputs.blif", DELAY_RUN)
    assert result.returncode == 1
    verdicts = [VERDICT.match(line) for line in result.stdout.splitlines() if VERDICT.match(line)]
    assert [(match.group(1), match.group(2)) for match in verdicts] == \
        [(str(CASES / "robust_orphan_inputs.blif"), "FAIL"), (str(DELAY_RUN), "pass")]


def test_error_does_not_hide_the_next_network():
    result = check(CASES / "robust_bad_no_tag.v", DELAY_RUN)
    assert result.returncode == 1
    assert "robust_bad_no_tag.v:9:" in result.stderr
    assert f"robust.tcl: {DELAY_RUN}: pass" in result.stdout


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, text", [
    ("robust_bad_unknown_cell.blif", 7, "unknown cell 'g52x1'"),
    ("robust_bad_unknown_cell.v", 10, "unknown cell 'nand2x1'"),
    ("robust_bad_no_tag.blif", 7, "instance of g12x1 has no tag"),
    ("robust_bad_no_tag.v", 9, "instance u_z_0 has no tag"),
    ("robust_bad_no_driver.blif", 8, "rail c_1 read by u_extra_y_1 has no driver"),
    ("robust_bad_no_driver.v", 9, "rail b_0 read by u_and2_z_0 has no driver"),
    ("robust_bad_garbled.blif", 7, "'b' is not formal=actual"),
    ("robust_bad_garbled.v", 8, "expected ')', found ','"),
])
def test_bad_case_fails_with_file_and_line(case, line, text):
    result = check(CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"robust.tcl: {CASES / case}:{line}: {text}")


AND2 = """\
module and2 (a_0, a_1, b_0, b_1, z_0, z_1);
    input  a_0, a_1, b_0, b_1;
    output z_0, z_1;
    g22x1 u_and2_z_1 (.a(a_1), .b(b_1), .O(z_1));
    g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));
endmodule
"""


def written(tmp_path, text, name="net.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_written_block_is_eager(tmp_path):
    result = check(written(tmp_path, AND2))
    assert result.returncode == 1
    blocks, signals, verdict = report(result.stdout)
    assert classes(blocks) == {"and2": "eager"}


@pytest.mark.parametrize("old, new, line, text", [
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "invx1 u_and2_z_0 (.a(a_1), .O(z_0));", 5,
     "invx1 u_and2_z_0 in block and2: an inverter or tie carries no rail"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_other_z_0 (.a(a_0), .b(b_0), .O(z_0));", 5,
     "rails of z come from block other and block and2"),
    ("output z_0, z_1;", "output z_0, z_1;\n    g22x1 u_more_y_1 (.a(z_1), .b(a_1), .O(y_1));", 4,
     "signal y has rail y_1 but no y_0"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_z_0 (.a(a_0), .b(b_1), .O(z_0));", 4,
     "block and2 holds z at 00 (rails _0 _1) once a=1, b=0 have arrived, which is no code"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_other_z_1 (.a(a_0), .b(b_0), .O(z_1));", 5,
     "net z_1 driven twice: by u_other_z_1 and by u_and2_z_1"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_n (.a(a_0), .b(b_0), .O(n));", 3,
     "output z_0 has no driver"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_z_0 (a_0, b_0, z_0);", 5,
     "connections of u_and2_z_0 are not by name"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_z_0 (.a(a_0), .c(b_0), .O(z_0));", 5,
     "g12x1 has no pin 'c'"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_z_0 (.a(a_0), .O(z_0));", 5,
     "pin b of g12x1 is not connected"),
    ("g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));",
     "g12x1 u_and2_z_0 (.a(a_0), .b(1'b0), .O(z_0));", 5,
     "constant 1'b0 as a net name"),
    ("endmodule\n", "", 1, "module and2 has no endmodule"),
])
def test_bad_network_fails_with_file_and_line(tmp_path, old, new, line, text):
    assert old in AND2
    path = written(tmp_path, AND2.replace(old, new))
    result = check(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"robust.tcl: {path}:{line}: {text}"), result.stderr


def test_block_reading_a_plain_net_fails(tmp_path):
    text = AND2.replace("g22x1 u_and2_z_1 (.a(a_1), .b(b_1), .O(z_1));",
                        "g22x1 u_and2_z_1 (.a(a_1), .b(n), .O(z_1));\n"
                        "    g12x1 u_other_n (.a(a_1), .b(b_1), .O(n));")
    path = written(tmp_path, text)
    result = check(path)
    assert result.returncode == 1
    assert result.stderr.startswith(f"robust.tcl: {path}:4: net n read by block and2 is no rail")


def test_block_of_six_inputs_is_refused(tmp_path):
    inputs = " ".join(f"{name}_0 {name}_1" for name in "abcdef")
    text = "\n".join([
        ".model six", f".inputs {inputs}", ".outputs z_0 z_1",
        ".subckt g13x1 o a=a_1 b=b_1 c=e_1 O=p_1",
        ".subckt g13x1 o a=c_1 b=d_1 c=f_1 O=q_1",
        ".subckt g12x1 o a=p_1 b=q_1 O=z_1",
        ".subckt g33x1 o a=a_0 b=b_0 c=e_0 O=p_0",
        ".subckt g33x1 o a=c_0 b=d_0 c=f_0 O=q_0",
        ".subckt g22x1 o a=p_0 b=q_0 O=z_0", ".end", ""])
    path = written(tmp_path, text, "six.blif")
    result = check(path)
    assert result.returncode == 1
    assert result.stderr.strip() == \
        f"robust.tcl: {path}:4: block o reads 6 signals, more than the 5 the walk takes"


def test_module_loop_fails(tmp_path):
    text = """\
module top (a_0, a_1, z_0, z_1);
    input a_0, a_1;
    output z_0, z_1;
    sub u_s (.a_0(a_0), .a_1(a_1), .z_0(z_0), .z_1(z_1));
endmodule
module sub (a_0, a_1, z_0, z_1);
    input a_0, a_1;
    output z_0, z_1;
    top u_t (.a_0(a_0), .a_1(a_1), .z_0(z_0), .z_1(z_1));
endmodule
"""
    path = written(tmp_path, text)
    result = check(path)
    assert result.returncode == 1
    assert "they form a loop; name the top with -top" in result.stderr
    result = check("-top", "sub", path)
    assert result.returncode == 1
    assert f"{path}:4: module sub instantiates itself: sub -> top -> sub" in result.stderr


@pytest.mark.parametrize("name, text", [
    ("missing.v", "cannot read the file"),
    ("net.sp", "neither BLIF (.blif) nor Verilog (.v)"),
])
def test_unreadable_network_fails(tmp_path, name, text):
    path = tmp_path / name
    if name.endswith(".sp"):
        path.write_text("* deck\n")
    result = check(path)
    assert result.returncode == 1
    assert result.stderr.strip() == f"robust.tcl: {path}: {text}"


@pytest.mark.parametrize("arguments, text", [
    ([], "usage: tclsh tcl/block/robust.tcl"),
    (["-top"], "-top takes a value"),
    (["-seed", "1", DELAY_RUN], "unknown option -seed"),
    (["-top", "nothing", DELAY_RUN], "no module nothing"),
])
def test_command_line_refused(arguments, text):
    result = check(*arguments)
    assert result.returncode == 1
    assert text in result.stderr
