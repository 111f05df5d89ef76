# ==============================================================================
# test_check_blocks.py   Icarus check of the dual-rail blocks
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "block" / "check_blocks.tcl"
CASES = ROOT / "tests" / "cases"
BLOCKS = ["and2_robust", "and2_eager", "or2_robust", "or2_eager", "xor2_robust"]
NETLISTS = [ROOT / "block" / "dr" / f"{block}.v" for block in BLOCKS]
MODELS = {cell: ROOT / "verilog" / f"{cell}.v" for cell in ("g12x1", "g13x1", "g22x1")}

SUMMARY = re.compile(r"^check_blocks\.tcl: (\w+) (robust|eager) (\d+) sequences (pass|FAIL)"
                     r"(?:, (z_[01]) early in (\d+): (.*))?$")
MISS = re.compile(r"^check_blocks\.tcl: (\w+): ([01]{2} in (?:ab|ba) out (?:ab|ba)): (.+)$")


def check(outdir, files, cwd=None):
    return subprocess.run(["tclsh", str(SCRIPT), str(outdir), *map(str, files)],
                          cwd=cwd or ROOT, capture_output=True, text=True, timeout=120)


def models(*left_out):
    return [path for cell, path in MODELS.items() if cell not in left_out]


def summaries(stdout):
    found = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match:
            found[match.group(1)] = match
    return found


def misses(stdout):
    return [MISS.match(line) for line in stdout.splitlines() if MISS.match(line)]


# The label of a sequence: the code of a and b, then the order of arrival
# and the order of departure.
def label(a, b, arrival, departure):
    return f"{a}{b} in {arrival} out {departure}"


def first_in(a, b, arrival):
    return a if arrival == "ab" else b


# ------------------------------------------------------------------------------
# The five blocks
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def blocks_run(tmp_path_factory):
    base = tmp_path_factory.mktemp("blocks")
    (base / "cwd").mkdir()
    result = check(base / "out", [*NETLISTS, *models()], cwd=base / "cwd")
    return base, result


def test_blocks_pass(blocks_run):
    base, result = blocks_run
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == ""
    found = summaries(result.stdout)
    assert list(found) == BLOCKS
    assert len(result.stdout.splitlines()) == len(BLOCKS)
    for block, match in found.items():
        assert match.group(2) == block.split("_")[1]
        assert match.group(4) == "pass"
        assert int(match.group(3)) == 16


def test_sequence_count_by_hand(blocks_run):
    base, result = blocks_run
    codes, arrivals, departures = 4, 2, 2
    assert codes * arrivals * departures == 16
    for block in BLOCKS:
        log = (base / "out" / block / "run.log").read_text()
        assert len(re.findall(r"^sequence ", log, re.MULTILINE)) == 16


# and2_eager raises z_0 on the first input that arrives as 0, or2_eager
# raises z_1 on the first that arrives as 1.
@pytest.mark.parametrize("block, rail, level", [("and2_eager", "z_0", 0), ("or2_eager", "z_1", 1)])
def test_eager_blocks_name_early_sequences(blocks_run, block, rail, level):
    base, result = blocks_run
    match = summaries(result.stdout)[block]
    expected = [label(a, b, arrival, departure)
                for a in (0, 1) for b in (0, 1)
                for arrival in ("ab", "ba") for departure in ("ab", "ba")
                if first_in(a, b, arrival) == level]
    assert match.group(5) == rail
    assert match.group(7).split("; ") == expected
    assert int(match.group(6)) == len(expected) == 8


def test_robust_blocks_name_no_early_rail(blocks_run):
    base, result = blocks_run
    for block in ("and2_robust", "or2_robust", "xor2_robust"):
        assert summaries(result.stdout)[block].group(5) is None


def test_run_writes_only_in_its_folder(blocks_run):
    base, result = blocks_run
    assert sorted(path.name for path in base.iterdir()) == ["cwd", "out"]
    assert list((base / "cwd").iterdir()) == []
    assert sorted(path.name for path in (base / "out").iterdir()) == sorted(BLOCKS)
    assert not list((base / "out").rglob("*.tmp"))


# ------------------------------------------------------------------------------
# Blocks that must miss
# ------------------------------------------------------------------------------

def test_eager_block_named_robust_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_and2_eager_as_robust.v", *models()])
    assert result.returncode == 1
    assert result.stderr == ""
    assert summaries(result.stdout)["and2_robust"].group(4) == "FAIL"
    found = misses(result.stdout)
    assert found and all(match.group(1) == "and2_robust" for match in found)
    assert any(match.group(2) == label(0, 0, "ab", "ab")
               and match.group(3).startswith("z_0 rose on the first arrival")
               for match in found)


def test_robust_block_with_or_rail_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_and2_robust_g12.v", *models()])
    assert result.returncode == 1
    assert summaries(result.stdout)["and2_robust"].group(4) == "FAIL"
    found = {match.group(2): match.group(3) for match in misses(result.stdout)}
    assert found[label(0, 1, "ab", "ab")] == (
        "z_0 rose on the first arrival, fell on the first departure;"
        " it should rise on the second arrival and fall on the second departure")
    # with both inputs 1, z_0 of a g12x1 never moves
    assert not any(key.startswith("11 ") for key in found)


def test_eager_block_without_early_rise_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_and2_robust_as_eager.v", *models()])
    assert result.returncode == 1
    assert summaries(result.stdout)["and2_eager"].group(4) == "FAIL"
    assert ("check_blocks.tcl: and2_eager: eager rail z_0 rose early in none of the 16 sequences"
            in result.stdout.splitlines())


def test_wrong_code_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_or2_robust_swapped.v", *models()])
    assert result.returncode == 1
    assert summaries(result.stdout)["or2_robust"].group(4) == "FAIL"
    texts = [(match.group(2), match.group(3)) for match in misses(result.stdout)]
    assert (label(0, 0, "ba", "ab"), "z_0 z_1 = 01 after both arrivals, not 10") in texts
    assert (label(1, 1, "ab", "ba"), "z_0 z_1 = 10 after both arrivals, not 01") in texts
    codes = [text for sequence, text in texts if "after both arrivals" in text]
    assert len(codes) == 16


# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    result = check(tmp_path, [ROOT / "block" / "dr" / "and2_robust.v", *models("g13x1")])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no model of cell g13x1, instance u_and2_z_0 of and2_robust" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    netlist = CASES / "blocks_garbled.v"
    result = check(tmp_path, [netlist, *models()])
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"iverilog failed on and2_robust ({netlist})" in result.stderr
    assert f"{netlist}:20: syntax error" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_unknown_cell.v", *models()])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "unknown cell g22x4, instance u_and2_z_1 of and2_robust" in result.stderr


def test_unknown_module_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_nand2_robust.v", *models()])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "module nand2_robust is no block of the table" in result.stderr


def test_block_given_as_none_fails(tmp_path):
    result = check(tmp_path, [CASES / "blocks_xor2_eager.v", *models()])
    assert result.returncode == 1
    assert ("xor2_eager has no netlist in the blocks table: every output code of an XOR"
            " depends on both inputs") in result.stderr


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

# The reader runs on a log of the and2_robust run, cut or with a stray line.
def judge(log):
    script = f"""
        source {{{SCRIPT}}}
        set channel [open {{{log}}}]
        set output [read $channel]
        close $channel
        if {{[catch {{check_blocks::judge and2_robust run.log $output [check_blocks::sequences]}} message]}} {{
            puts $message
        }} else {{
            puts "judged"
        }}
    """
    return subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True,
                          timeout=60).stdout.strip()


def test_reader_takes_a_whole_log(blocks_run, tmp_path):
    base, result = blocks_run
    assert judge(base / "out" / "and2_robust" / "run.log") == "judged"


def test_unparsed_line_fails(blocks_run, tmp_path):
    base, result = blocks_run
    lines = (base / "out" / "and2_robust" / "run.log").read_text().splitlines()
    lines.insert(10, "VCD warning: stray line")
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    assert judge(log) == "check_blocks.tcl: run.log: unparsed line: VCD warning: stray line"


def test_cut_log_fails(blocks_run, tmp_path):
    base, result = blocks_run
    lines = (base / "out" / "and2_robust" / "run.log").read_text().splitlines()
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines[:40]) + "\n")
    assert judge(log).startswith("check_blocks.tcl: run.log: run ended before all 16 sequences")
