# ==============================================================================
# test_cells.py   cell table, truth tables and hold states
# ==============================================================================

import itertools
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS_TCL = ROOT / "tcl" / "cells.tcl"


# ==============================================================================
# Helpers
# ==============================================================================

def run_tclsh(script_path):
    return subprocess.run(["tclsh", str(script_path)], capture_output=True,
                          text=True, timeout=60)


def tcl(body, tmp_path):
    script = tmp_path / "query.tcl"
    script.write_text(f"source {{{CELLS_TCL}}}\n{body}\n")
    return run_tclsh(script)


def tcl_ok(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    return result.stdout.rstrip("\n")


def tcl_error(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode != 0, f"expected an error, got: {result.stdout}"
    return result.stderr


def vectors(count):
    return ["".join(bits) for bits in itertools.product("01", repeat=count)]


def sop_true(expression, inputs, vector):
    levels = dict(zip(inputs, (bit == "1" for bit in vector)))
    for term in expression.split("+"):
        literals = term.split("*")
        if all(not levels[lit[1:]] if lit.startswith("!") else levels[lit]
               for lit in literals):
            return True
    return False


# ==============================================================================
# Expected table
# ==============================================================================

COLUMNS = ("kind", "threshold", "weights", "hysteresis", "inputs", "outputs",
           "peer", "drive")

TABLE = {
    # cell       kind         thr  weights                               hyst inputs                outputs       peer                              drive
    "g22x1":   ("threshold", 2,   {"a": 1, "b": 1},                     1,   ["a", "b"],           ["O"],        "",                               1),
    "g33x1":   ("threshold", 3,   {"a": 1, "b": 1, "c": 1},             1,   ["a", "b", "c"],      ["O"],        "",                               1),
    "g12x1":   ("threshold", 1,   {"a": 1, "b": 1},                     0,   ["a", "b"],           ["O"],        "sky130_fd_sc_hd__or2_1",         1),
    "g13x1":   ("threshold", 1,   {"a": 1, "b": 1, "c": 1},             0,   ["a", "b", "c"],      ["O"],        "sky130_fd_sc_hd__or3_1",         1),
    "g22x2":   ("threshold", 2,   {"a": 1, "b": 1},                     1,   ["a", "b"],           ["O"],        "",                               2),
    "g23x1":   ("threshold", 2,   {"a": 1, "b": 1, "c": 1},             1,   ["a", "b", "c"],      ["O"],        "",                               1),
    "g24w2x1": ("threshold", 2,   {"a": 2, "b": 1, "c": 1, "d": 1},     1,   ["a", "b", "c", "d"], ["O"],        "",                               1),
    "invx1":   ("inverter",  None, None,                                0,   ["a"],                ["O"],        "sky130_fd_sc_hd__inv_1",         1),
    "bufx2":   ("buffer",    None, None,                                0,   ["a"],                ["O"],        "sky130_fd_sc_hd__buf_2",         2),
    "tiehl":   ("tie",       None, None,                                0,   [],                   ["HI", "LO"], "sky130_fd_sc_hd__conb_1",        None),
    "tap":     ("tap",       None, None,                                0,   [],                   [],           "sky130_fd_sc_hd__tapvpwrvgnd_1", None),
    "fill1":   ("fill",      None, None,                                0,   [],                   [],           "sky130_fd_sc_hd__fill_1",        None),
    "fill2":   ("fill",      None, None,                                0,   [],                   [],           "sky130_fd_sc_hd__fill_2",        None),
}

CELLS = list(TABLE)


def expected(cell, column):
    return TABLE[cell][COLUMNS.index(column)]


# ==============================================================================
# Independent cell behaviour
# ==============================================================================

def c_element(bits):
    if all(bits):
        return "1"
    if not any(bits):
        return "0"
    return "hold"


def or_gate(bits):
    return "1" if any(bits) else "0"


def two_of_three(bits):
    high = sum(bits)
    return "1" if high >= 2 else "0" if high == 0 else "hold"


def two_of_four_a_double(bits):
    a, b, c, d = bits
    if a or b + c + d >= 2:
        return "1"
    if not (b or c or d):
        return "0"
    return "hold"


BEHAVIOUR = {
    "g22x1": c_element,
    "g33x1": c_element,
    "g12x1": or_gate,
    "g13x1": or_gate,
    "g22x2": c_element,
    "g23x1": two_of_three,
    "g24w2x1": two_of_four_a_double,
    "invx1": lambda bits: "0" if bits[0] else "1",
    "bufx2": lambda bits: "1" if bits[0] else "0",
}


def expected_truth_table(cell):
    if cell == "tiehl":
        return [("", "1 0")]
    if cell not in BEHAVIOUR:
        return []
    rows = []
    for vector in vectors(len(expected(cell, "inputs"))):
        bits = [int(bit) for bit in vector]
        rows.append((vector, BEHAVIOUR[cell](bits)))
    return rows


HOLD_STATES = {
    "g22x1": ["01", "10"],
    "g33x1": ["001", "010", "011", "100", "101", "110"],
    "g12x1": [],
    "g13x1": [],
    "g22x2": ["01", "10"],
    "g23x1": ["001", "010", "100"],
    "g24w2x1": ["0001", "0010", "0100"],
    "invx1": [],
    "bufx2": [],
    "tiehl": [],
    "tap": [],
    "fill1": [],
    "fill2": [],
}

FUNCTIONS = {
    # cell       set                 reset
    "g22x1":   ("a*b",             "!a*!b"),
    "g33x1":   ("a*b*c",           "!a*!b*!c"),
    "g12x1":   ("a+b",             "!a*!b"),
    "g13x1":   ("a+b+c",           "!a*!b*!c"),
    "g22x2":   ("a*b",             "!a*!b"),
    "g23x1":   ("a*b+a*c+b*c",     "!a*!b*!c"),
    "g24w2x1": ("a+b*c+b*d+c*d",   "!a*!b*!c*!d"),
    "invx1":   ("!a",              "a"),
    "bufx2":   ("a",               "!a"),
}


# ==============================================================================
# Table contents
# ==============================================================================

def test_sourcing_prints_nothing_and_succeeds():
    result = run_tclsh(CELLS_TCL)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "" and result.stderr == ""


def test_cell_order(tmp_path):
    assert tcl_ok("puts [cells::names]", tmp_path).split() == CELLS


def test_cell_groups(tmp_path):
    out = tcl_ok("puts [cells::logic_cells]\nputs [cells::hysteresis_cells]",
                 tmp_path).splitlines()
    assert out[0].split() == [c for c in CELLS if c in BEHAVIOUR]
    assert out[1].split() == [c for c in CELLS if expected(c, "hysteresis")]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_columns(cell, tmp_path):
    lines = tcl_ok(f"""
        foreach query {{kind hysteresis inputs outputs peer drive supplies}} {{
            puts [cells::$query {cell}]
        }}""", tmp_path).split("\n")
    kind, hysteresis, inputs, outputs, peer, drive, supplies = lines
    assert kind == expected(cell, "kind")
    assert int(hysteresis) == expected(cell, "hysteresis")
    assert inputs.split() == expected(cell, "inputs")
    assert outputs.split() == expected(cell, "outputs")
    assert peer == expected(cell, "peer")
    assert drive == ("" if expected(cell, "drive") is None
                     else str(expected(cell, "drive")))
    if cell == "tap":
        assert supplies.split() == ["VGND", "VPWR"]
    else:
        assert supplies.split() == ["VPWR", "VGND", "VPB", "VNB"]


@pytest.mark.parametrize("cell", [c for c in CELLS if expected(c, "threshold")])
def test_threshold_and_weights(cell, tmp_path):
    pins = " ".join(expected(cell, "inputs"))
    lines = tcl_ok(f"""
        puts [cells::threshold {cell}]
        foreach pin {{{pins}}} {{ puts "$pin [cells::weight {cell} $pin]" }}
        """, tmp_path).splitlines()
    assert int(lines[0]) == expected(cell, "threshold")
    weights = {pin: int(w) for pin, w in (line.split() for line in lines[1:])}
    assert weights == expected(cell, "weights")


@pytest.mark.parametrize("query", [
    "cells::kind nocell",
    "cells::weight g22x1 c",
    "cells::threshold invx1",
    "cells::function g22x1",
    "cells::set_function tiehl",
])
def test_bad_query_fails(query, tmp_path):
    assert tcl_error(query, tmp_path).strip()


# ==============================================================================
# Functions
# ==============================================================================

@pytest.mark.parametrize("cell", list(FUNCTIONS))
def test_set_and_reset_functions(cell, tmp_path):
    out = tcl_ok(f"puts [cells::set_function {cell}]\n"
                 f"puts [cells::reset_function {cell}]", tmp_path).splitlines()
    assert tuple(out) == FUNCTIONS[cell]


@pytest.mark.parametrize("cell", list(FUNCTIONS))
def test_functions_agree_with_behaviour(cell, tmp_path):
    set_expr, reset_expr = FUNCTIONS[cell]
    inputs = expected(cell, "inputs")
    for vector, output in expected_truth_table(cell):
        assert sop_true(set_expr, inputs, vector) == (output == "1"), vector
        assert sop_true(reset_expr, inputs, vector) == (output == "0"), vector


@pytest.mark.parametrize("cell, pin, function", [
    ("g12x1", "", "a+b"),
    ("g13x1", "", "a+b+c"),
    ("invx1", "", "!a"),
    ("bufx2", "", "a"),
    ("tiehl", "HI", "1"),
    ("tiehl", "LO", "0"),
])
def test_output_function(cell, pin, function, tmp_path):
    assert tcl_ok(f"puts [cells::function {cell} {{{pin}}}]", tmp_path) == function


@pytest.mark.parametrize("cell", [c for c in CELLS if expected(c, "hysteresis")])
def test_hysteresis_cell_has_no_output_function(cell, tmp_path):
    assert "holds state" in tcl_error(f"cells::function {cell}", tmp_path)


# ==============================================================================
# Truth tables
# ==============================================================================

@pytest.mark.parametrize("cell", CELLS)
def test_truth_table(cell, tmp_path):
    out = tcl_ok(f"""
        foreach {{vector output}} [cells::truth_table {cell}] {{
            puts "$vector|$output"
        }}""", tmp_path)
    rows = [tuple(line.split("|")) for line in out.splitlines()]
    assert rows == expected_truth_table(cell)


# ==============================================================================
# Hold states
# ==============================================================================

@pytest.mark.parametrize("cell", CELLS)
def test_hold_states(cell, tmp_path):
    assert tcl_ok(f"puts [cells::hold_states {cell}]", tmp_path).split() \
        == HOLD_STATES[cell]


@pytest.mark.parametrize("cell", list(BEHAVIOUR))
def test_is_hold_state_matches_behaviour(cell, tmp_path):
    table = expected_truth_table(cell)
    script = "\n".join(f"puts [cells::is_hold_state {cell} {vector}]"
                       for vector, _ in table)
    flags = tcl_ok(script, tmp_path).split()
    assert flags == ["1" if output == "hold" else "0" for _, output in table]


@pytest.mark.parametrize("cell", [c for c in CELLS if HOLD_STATES[c]])
def test_hold_state_accepted(cell, tmp_path):
    script = "\n".join(f"puts [cells::require_hold_state {cell} {vector}]"
                       for vector in HOLD_STATES[cell])
    assert tcl_ok(script, tmp_path).split() == HOLD_STATES[cell]


@pytest.mark.parametrize("cell, vector, action", [
    ("g23x1", "110", "sets"),
    ("g23x1", "011", "sets"),
    ("g23x1", "101", "sets"),
    ("g24w2x1", "1000", "sets"),
    ("g24w2x1", "0011", "sets"),
    ("g24w2x1", "0000", "resets"),
    ("g22x1", "11", "sets"),
    ("g22x1", "00", "resets"),
    ("g33x1", "111", "sets"),
])
def test_set_or_reset_vector_refused_as_hold_state(cell, vector, action,
                                                   tmp_path):
    message = tcl_error(f"cells::require_hold_state {cell} {vector}", tmp_path)
    assert f"{cell}: vector {vector} {action} O" in message


def test_cell_without_hysteresis_refuses_hold_state(tmp_path):
    assert "no hysteresis" in tcl_error("cells::require_hold_state g12x1 01",
                                        tmp_path)


@pytest.mark.parametrize("vector", ["012", "1", "111", "{}", "1 0"])
def test_malformed_vector_refused(vector, tmp_path):
    assert "is not 2 bits" in tcl_error(
        f"cells::is_hold_state g22x1 {{{vector}}}", tmp_path)


# ==============================================================================
# Garbled tables
# ==============================================================================

# Each case replaces the row of one cell in a copy of cells.tcl, which must
# then stop with the expected error when it is sourced.
GARBLED = {
    "missing_weight": (
        "g23x1", "g23x1 threshold 2 {a 1 b 1} yes {a b c} O - 1",
        r"g23x1: input c has no weight"),
    "unknown_pin": (
        "g22x1", "g22x1 threshold 2 {a 1 b 1 e 1} yes {a b} O - 1",
        r"g22x1: weight given for unknown pin e"),
    "zero_weight": (
        "g24w2x1", "g24w2x1 threshold 2 {a 2 b 0 c 1 d 1} yes {a b c d} O - 1",
        r"g24w2x1: weight '0' of input b is not a positive integer"),
    "negative_weight": (
        "g13x1", "g13x1 threshold 1 {a 1 b -1 c 1} no {a b c} O - 1",
        r"g13x1: weight '-1' of input b is not a positive integer"),
    "fractional_weight": (
        "g22x2", "g22x2 threshold 2 {a 1.5 b 1} yes {a b} O - 2",
        r"g22x2: weight '1\.5' of input a is not a positive integer"),
    "zero_threshold": (
        "g12x1", "g12x1 threshold 0 {a 1 b 1} no {a b} O - 1",
        r"g12x1: threshold '0' is not a positive integer"),
    "fractional_threshold": (
        "g23x1", "g23x1 threshold 1.5 {a 1 b 1 c 1} yes {a b c} O - 1",
        r"g23x1: threshold '1\.5' is not a positive integer"),
    "threshold_above_weight_sum": (
        "g33x1", "g33x1 threshold 4 {a 1 b 1 c 1} yes {a b c} O - 1",
        r"g33x1: threshold 4 is above the weight sum 3"),
    "unknown_kind": (
        "g12x1", "g12x1 majority 1 {a 1 b 1} no {a b} O - 1",
        r"g12x1: unknown kind 'majority'"),
    "duplicate_cell": (
        "g13x1", "g12x1 threshold 1 {a 1 b 1} no {a b} O - 1",
        r"g12x1: duplicate cell"),
    "tap_with_pin": (
        "tap", "tap tap - - no - Y sky130_fd_sc_hd__tapvpwrvgnd_1 -",
        r"tap: a tap cell has no signal pins"),
    "fill_with_pin": (
        "fill2", "fill2 fill - - no a - sky130_fd_sc_hd__fill_2 -",
        r"fill2: a fill cell has no signal pins"),
    "short_row": (
        "invx1", "invx1 inverter - - no a O -",
        r"expected 9 fields"),
}


def garbled_copy(tmp_path, cell, row):
    text = CELLS_TCL.read_text()
    # a row, not the "tap - fill {" arm of the kind switch
    pattern = re.compile(rf"^([ \t]*){re.escape(cell)}[ \t].*[^{{\s][ \t]*$", re.MULTILINE)
    copy, count = pattern.subn(lambda match: match.group(1) + row, text)
    assert count == 1, f"row of {cell} not found once in cells.tcl"
    path = tmp_path / "cells.tcl"
    path.write_text(copy)
    return path


def test_unchanged_copy_sources(tmp_path):
    path = tmp_path / "cells.tcl"
    path.write_text(CELLS_TCL.read_text())
    result = run_tclsh(path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_table_fails(case, tmp_path):
    cell, row, message = GARBLED[case]
    result = run_tclsh(garbled_copy(tmp_path, cell, row))
    assert result.returncode != 0
    assert re.search(rf"cell table: .*{message}", result.stderr), result.stderr
