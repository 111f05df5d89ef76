# ==============================================================================
# test_verilog.py   Liberty reader, Verilog models and black boxes
# ==============================================================================

import functools
import itertools
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__or2_1.lib"
LIBERTY_TCL = ROOT / "tcl" / "views" / "liberty.tcl"
CELLS_TCL = ROOT / "tcl" / "cells.tcl"
GENERATOR = Path("tcl") / "views" / "verilog.tcl"
CASE_LIBERTY = CASES / "verilog_tt.lib"

LOGIC_CELLS = ["g22x1", "g33x1", "g12x1", "g13x1", "g23x1", "g24w2x1", "invx1", "bufx2"]
SUPPLY_CELLS = ["tap", "fill1", "fill2"]
ALL_CELLS = LOGIC_CELLS + ["tiehl"] + SUPPLY_CELLS
POWER = [pytest.param(False, id="no_power_pins"), pytest.param(True, id="power_pins")]

# Figures of verilog_tt.lib at the middle point, the larger of two timing
# groups for g33x1 pins a and b.
SPECIFY = {
    # cell      pin: (rise, fall)
    "g22x1":   {"a": (0.210, 0.150), "b": (0.220, 0.160)},
    "g33x1":   {"a": (0.330, 0.260), "b": (0.340, 0.270), "c": (0.350, 0.280)},
    "g12x1":   {"a": (0.120, 0.180), "b": (0.130, 0.190)},
    "g13x1":   {"a": (0.140, 0.200), "b": (0.150, 0.210), "c": (0.160, 0.220)},
    "g23x1":   {"a": (0.250, 0.200), "b": (0.255, 0.205), "c": (0.260, 0.210)},
    "g24w2x1": {"a": (0.270, 0.230), "b": (0.275, 0.235), "c": (0.280, 0.240), "d": (0.285, 0.245)},
    "invx1":   {"a": (0.060, 0.040)},
    "bufx2":   {"a": (0.090, 0.095)},
}

STEP_NS = 10


# ==============================================================================
# Helpers
# ==============================================================================

def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=120, **options)


def tcl(body, tmp_path):
    script = tmp_path / "query.tcl"
    script.write_text(f"source {{{LIBERTY_TCL}}}\n{body}\n")
    return run(["tclsh", str(script)])


def tcl_ok(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def tcl_error(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode != 0, f"expected an error, got: {result.stdout}"
    return result.stderr


def generate(liberty, outdir, *cells):
    return run(["tclsh", str(GENERATOR), str(liberty), str(outdir), *cells])


def iverilog(output, *sources, power=False):
    command = ["iverilog", "-g2005", "-Wall", "-gspecify", "-o", str(output)]
    if power:
        command.append("-DUSE_POWER_PINS")
    return run(command + [str(path) for path in sources])


def simulate(tmp_path, bench_text, model, power):
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text)
    binary = tmp_path / "bench.vvp"
    compiled = iverilog(binary, bench, model, power=power)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    result = run(["vvp", "-n", str(binary)])
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


def specify_paths(text):
    paths = {}
    for pin, rise, fall in re.findall(
            r"^\s*\((\w+) => O\) = \(([-0-9.eE]+), ([-0-9.eE]+)\);$", text, re.MULTILINE):
        paths[pin] = (float(rise), float(fall))
    return paths


def picoseconds(value):
    return round(value * 1000)


# ==============================================================================
# Cell functions from tcl/cells.tcl
# ==============================================================================

@functools.lru_cache(maxsize=None)
def cell_function(cell):
    script = (f"source {{{CELLS_TCL}}}\n"
              f"puts [cells::inputs {cell}]\n"
              f"puts [cells::outputs {cell}]\n"
              f"puts [cells::hysteresis {cell}]\n"
              f"puts [cells::hold_states {cell}]\n"
              f"foreach {{vector value}} [cells::truth_table {cell}] {{ puts \"$vector $value\" }}\n")
    result = run(["tclsh"], input=script)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    table = dict(line.split() for line in lines[4:])
    return {
        "inputs": lines[0].split(),
        "outputs": lines[1].split(),
        "hysteresis": lines[2] == "1",
        "hold_states": lines[3].split(),
        "table": table,
    }


def completions(vector):
    choices = [("0", "1") if symbol == "x" else (symbol,) for symbol in vector]
    return ["".join(bits) for bits in itertools.product(*choices)]


# Output after a vector of 0, 1 and x from a present output: decided only
# where every completion agrees, a held output keeping the present one.
def next_output(table, vector, state):
    outcomes = set()
    for binary in completions(vector):
        value = table[binary]
        outcomes.add(state if value == "hold" else value)
    if len(outcomes) == 1 and outcomes <= {"0", "1"}:
        return outcomes.pop()
    return "x"


def walk(cell):
    function = cell_function(cell)
    count = len(function["inputs"])
    ones, zeros = "1" * count, "0" * count
    steps = []
    for symbols in itertools.product("01x", repeat=count):
        vector = "".join(symbols)
        steps += [ones, vector, zeros, vector]

    state = "x"
    expected = []
    for vector in steps:
        state = next_output(function["table"], vector, state)
        expected.append(state)
    return steps, expected


def instance(cell, power, connections):
    supplies = {"VPWR": "1'b1", "VGND": "1'b0", "VPB": "1'b1", "VNB": "1'b0"}
    if cell == "tap":
        supplies = {"VPWR": "1'b1", "VGND": "1'b0"}
    if power:
        connections = connections + [f".{pin}({value})" for pin, value in supplies.items()]
    return f"    {cell} dut ({', '.join(connections)});\n"


def logic_bench(cell, power, body):
    function = cell_function(cell)
    count = len(function["inputs"])
    connections = [".O(O)"] + [f".{pin}(inputs[{count - 1 - index}])"
                               for index, pin in enumerate(function["inputs"])]
    return ("`timescale 1ns / 1ps\n"
            "module bench;\n"
            f"    reg [{count - 1}:0] inputs;\n"
            "    wire O;\n"
            "    real start, rise_time, fall_time;\n"
            + instance(cell, power, connections)
            + "    always @(posedge O) rise_time = $realtime;\n"
            "    always @(negedge O) fall_time = $realtime;\n"
            "    initial begin\n"
            + body
            + "        $finish;\n"
            "    end\n"
            "endmodule\n")


def apply(vector):
    return f"        inputs = {len(vector)}'b{vector};\n        #{STEP_NS};\n"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("verilog")
    result = generate(CASE_LIBERTY, outdir, *ALL_CELLS)
    assert result.returncode == 0, result.stderr
    return outdir


@pytest.fixture(scope="module")
def swapped_models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swapped")
    text = CASE_LIBERTY.read_text()
    text = text.replace("cell_rise", "@").replace("cell_fall", "cell_rise").replace("@", "cell_fall")
    liberty = folder / "verilog_tt_swapped.lib"
    liberty.write_text(text)
    outdir = folder / "verilog"
    result = generate(liberty, outdir, *LOGIC_CELLS)
    assert result.returncode == 0, result.stderr
    return outdir


# ==============================================================================
# Reader on the kit's or2_1
# ==============================================================================

def test_fixture_library_and_cell(tmp_path):
    lines = tcl_ok(f"""
        set library [liberty::read {{{FIXTURE}}}]
        set cell sky130_fd_sc_hd__or2_1
        puts [dict get $library type]
        puts [dict get $library names]
        puts [llength [liberty::complex $library define]]
        puts [lindex [liberty::complex $library define] 0]
        puts [liberty::attribute $library time_unit]
        puts [lindex [liberty::complex $library capacitive_load_unit] 0]
        puts [llength [liberty::children $library cell]]
        puts [liberty::area $library $cell]
        puts [liberty::capacitance $library $cell A]
        puts [liberty::capacitance $library $cell B]
        puts [liberty::attribute [liberty::pin $library $cell X] function]
        puts [llength [liberty::timing_groups $library $cell X A]]
    """, tmp_path)
    assert lines == [
        "library",
        "sky130_fd_sc_hd__tt_025C_1v80",
        "10",
        "def_sim_opt library string",
        "1ns",
        "1.0000000000 pf",
        "1",
        "6.2560000000",
        "0.0014710000",
        "0.0014600000",
        "(A) | (B)",
        "1",
    ]


def test_fixture_delay_tables(tmp_path):
    lines = tcl_ok(f"""
        set library [liberty::read {{{FIXTURE}}}]
        set cell sky130_fd_sc_hd__or2_1
        foreach {{related type}} {{A cell_rise B cell_fall A rise_transition}} {{
            set table [liberty::timing_table $library $cell X $related $type]
            puts [dict get $table template]
            puts "[dict get $table variable_1] [dict get $table variable_2]"
            puts [dict get $table index_1]
            puts [dict get $table index_2]
            set values [dict get $table values]
            puts "[llength $values] [lsort -unique [lmap row $values {{llength $row}}]]"
            puts "[lindex $values 0 0] [lindex $values 3 3] [lindex $values 6 6] [lindex $values 0 6]"
        }}
    """, tmp_path)
    index_1 = ("0.0100000000 0.0230506000 0.0531329000 0.1224740000 "
               "0.2823110000 0.6507430000 1.5000000000")
    index_2 = ("0.0005000000 0.0013141300 0.0034538500 0.0090775800 "
               "0.0238581000 0.0627052000 0.1648050000")
    variables = "input_net_transition total_output_net_capacitance"
    assert lines == [
        "del_1_7_7", variables, index_1, index_2, "7 7",
        "0.0606584000 0.1571134000 1.2422180000 1.0969585000",
        "del_1_7_7", variables, index_1, index_2, "7 7",
        "0.1725024000 0.2690458000 1.2559803000 0.7740153000",
        "del_1_7_7", variables, index_1, index_2, "7 7",
        "0.0213339000 0.0967275000 1.4965984000 1.4999162000",
    ]


# ==============================================================================
# Reader on hand-made cases
# ==============================================================================

def test_case_syntax(tmp_path):
    lines = tcl_ok(f"""
        set library [liberty::read {{{CASES / 'liberty_reader.lib'}}}]
        puts [dict get $library names]
        puts [liberty::complex $library define]
        puts [liberty::attribute $library time_unit]
        puts [liberty::complex $library capacitive_load_unit]
        puts [liberty::number $library nom_voltage]
        puts [liberty::area $library nand_case]
        puts [liberty::capacitance $library nand_case a]
        puts [liberty::capacitance $library nand_case b]
        puts [liberty::attribute [liberty::cell $library nand_case] cell_description]
        puts [liberty::attribute [liberty::pin $library nand_case y] function]
    """, tmp_path)
    assert lines == [
        "reader_case",
        "{cell_description cell string} {table_note timing string}",
        "1ns",
        "{1 pf}",
        "1.80",
        "2.5",
        "0.002",
        "0.002",
        "two pins in one group",
        "!(a&b)",
    ]


def test_case_tables(tmp_path):
    lines = tcl_ok(f"""
        set library [liberty::read {{{CASES / 'liberty_reader.lib'}}}]
        foreach {{related type}} {{a cell_rise b cell_rise a cell_fall a rise_transition a fall_transition}} {{
            set table [liberty::timing_table $library nand_case y $related $type]
            puts "$type [dict get $table index_1] | [dict get $table index_2] | [dict get $table values]"
        }}
        set timing [lindex [liberty::timing_groups $library nand_case y a] 0]
        puts [liberty::attribute $timing table_note]
        set statetable [liberty::child [liberty::cell $library latch_case] statetable]
        puts [dict get $statetable names]
        puts [join [liberty::attribute $statetable table]]
    """, tmp_path)
    assert lines == [
        "cell_rise 0.05 0.5 | 0.001 0.01 | {0.10 0.20} {0.30 0.40}",
        "cell_rise 0.05 0.5 | 0.001 0.01 | {0.10 0.20} {0.30 0.40}",
        "cell_fall 0.06 0.6 | 0.002 0.02 | {0.11 0.21} {0.31 0.41}",
        "rise_transition 0.1 0.2 0.3 |  | {0.01 0.02 0.03}",
        "fall_transition  |  | 0.05",
        "indices from the template",
        "{d e} IQ",
        "H H : - : H, L L : - : L",
    ]


def test_case_source_lines(tmp_path):
    lines = tcl_ok(f"""
        set library [liberty::read {{{CASES / 'liberty_reader.lib'}}}]
        puts [dict get [liberty::cell $library nand_case] source]
        puts [dict get [liberty::cell $library latch_case] source]
        puts [dict get [liberty::timing_table $library nand_case y a cell_fall] source]
    """, tmp_path)
    path = CASES / "liberty_reader.lib"
    assert lines == [f"{path}:26", f"{path}:59", f"{path}:44"]


# Each case must fail with the file and line of its fault.
FAULTY = [
    # case                          query                                              message
    ("liberty_garbled.lib",       None,                                              ":14: expected ':' or '(' after 'area', found '2.5'"),
    ("liberty_unbalanced.lib",    None,                                              ":5: library (unbalanced_case) is not closed before the end of the file"),
    ("liberty_extra_brace.lib",   None,                                              ":10: 'cell' after the end of library (extra_brace_case)"),
    ("liberty_unterminated.lib",  None,                                              ":7: string is not terminated on its line"),
    ("liberty_table_rows.lib",    "liberty::timing_table $library buffer_case y a cell_rise", ":23: cell_rise (tr_load_2x2): 3 rows of values for 2 index points"),
    ("liberty_table_columns.lib", "liberty::timing_table $library buffer_case y a cell_rise", ":23: cell_rise (tr_load_2x2): row 2 holds 3 values for 2 index points"),
    ("liberty_table_number.lib",  "liberty::timing_table $library buffer_case y a cell_rise", ":23: cell_rise (tr_load_2x2): values 'fast' is not a number"),
    ("nofile.lib",                None,                                              ": no such readable file"),
]


@pytest.mark.parametrize("case, query, message", FAULTY, ids=[row[0] for row in FAULTY])
def test_faulty_case_fails(case, query, message, tmp_path):
    path = CASES / case
    body = f"set library [liberty::read {{{path}}}]\n"
    if query:
        body += query + "\n"
    error = tcl_error(body, tmp_path)
    assert f"liberty: {path}{message}" in error


def test_passing_twin_of_table_cases(tmp_path):
    text = (CASES / "liberty_table_rows.lib").read_text()
    text = text.replace('"0.10, 0.20", "0.30, 0.40", "0.50, 0.60"', '"0.10, 0.20", "0.30, 0.40"')
    path = tmp_path / "twin.lib"
    path.write_text(text)
    lines = tcl_ok(f"""
        set library [liberty::read {{{path}}}]
        puts [dict get [liberty::timing_table $library buffer_case y a cell_rise] values]
    """, tmp_path)
    assert lines == ["{0.10 0.20} {0.30 0.40}"]


ABSENT = [
    # query                                                            message
    ("liberty::cell $library nokit_cell",                              "library (reader_case): no cell (nokit_cell)"),
    ("liberty::pin $library nand_case z",                              "cell (nand_case): no pin (z)"),
    ("liberty::capacitance $library nand_case y",                      "pin (y): no attribute 'capacitance'"),
    ("liberty::area $library template_case",                           "cell (template_case): no attribute 'area'"),
    ("liberty::timing_groups $library nand_case y c",                  "pin (y): no timing group with related_pin 'c'"),
    ("liberty::timing_table $library nand_case y a rise_power",        "pin (y): no rise_power table in the timing groups with related_pin 'a'"),
    ("liberty::timing_table $library template_case y a cell_rise",     "library (reader_case): 0 templates named 'no_such_template', expected one"),
    ("liberty::complex $library voltage_map",                          "library (reader_case): no complex attribute 'voltage_map'"),
    ("liberty::number [liberty::cell $library nand_case] cell_description", "cell (nand_case): attribute 'cell_description' 'two pins in one group' is not a number"),
]


@pytest.mark.parametrize("query, message", ABSENT, ids=[row[0].split()[0] for row in ABSENT])
def test_absent_item_fails(query, message, tmp_path):
    path = CASES / "liberty_reader.lib"
    error = tcl_error(f"set library [liberty::read {{{path}}}]\nputs [{query}]\n", tmp_path)
    assert message in error
    assert str(path) in error


# ==============================================================================
# Generated files
# ==============================================================================

def test_headers(models):
    for cell in ALL_CELLS:
        lines = (models / f"{cell}.v").read_text().splitlines()
        assert lines[0] == lines[2] == "// " + "=" * 78
        assert lines[1].startswith(f"// {cell}.v   ")
        assert lines[3].startswith("// Generated by tcl/views/verilog.tcl from tcl/cells.tcl")
        assert not list(models.glob("*.tmp"))


def test_specify_figures_are_middle_points(models):
    for cell, expected in SPECIFY.items():
        text = (models / f"{cell}.v").read_text()
        assert specify_paths(text) == expected, cell
        assert "verilog_tt.lib; do not edit." in text


def test_grid_points_are_stated(models):
    point = "input transition 0.1000000000 ns, load 0.0050000000 pF"
    assert f"// Grid point: {point}.\n" in (models / "g22x1.v").read_text()
    text = (models / "g13x1.v").read_text()
    assert f"// Grid point of a, b: {point}.\n" in text
    assert "// Grid point of c: input transition 0.2000000000 ns, load 0.0050000000 pF.\n" in text


def test_hysteresis_cells_get_sequential_primitives(models):
    for cell in LOGIC_CELLS:
        text = (models / f"{cell}.v").read_text()
        sequential = "    reg    O;\n" in text
        assert sequential == cell_function(cell)["hysteresis"], cell


@pytest.mark.parametrize("power", POWER)
@pytest.mark.parametrize("cell", ALL_CELLS)
def test_compiles(models, cell, power, tmp_path):
    result = iverilog(tmp_path / "model.vvp", models / f"{cell}.v", power=power)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == ""


# ==============================================================================
# Simulation
# ==============================================================================

@pytest.mark.parametrize("power", POWER)
@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_walk_matches_cells_table(models, cell, power, tmp_path):
    steps, expected = walk(cell)

    # every hold state is entered from O = 1 and from O = 0
    for hold in cell_function(cell)["hold_states"]:
        before = {expected[index - 1] for index, vector in enumerate(steps)
                  if vector == hold and index > 0}
        assert before >= {"0", "1"}, (cell, hold)
    if cell_function(cell)["hysteresis"]:
        assert cell_function(cell)["hold_states"]

    body = "".join(apply(vector) + '        $display("%b %b", inputs, O);\n' for vector in steps)
    lines = simulate(tmp_path, logic_bench(cell, power, body), models / f"{cell}.v", power)
    got = [line.split() for line in lines if re.fullmatch(r"[01x]+ [01xz]", line)]
    assert [words[0] for words in got] == steps
    misses = [(step, want, words[1]) for step, want, words in zip(steps, expected, got)
              if words[1] != want]
    assert not misses, misses[:10]


def test_c_element_keeps_output_with_unknown_input(models, tmp_path):
    table = cell_function("g22x1")["table"]
    steps = ["11", "x1", "00", "x0", "11", "1x", "00", "0x"]
    expected, state = [], "x"
    for vector in steps:
        state = next_output(table, vector, state)
        expected.append(state)
    assert "x" not in expected

    body = "".join(apply(vector) + '        $display("%b", O);\n' for vector in steps)
    lines = simulate(tmp_path, logic_bench("g22x1", False, body), models / "g22x1.v", False)
    assert [line for line in lines if len(line) == 1] == expected


# Input a toggles with the other inputs at a side state where O follows a.
# O is first put at the far level from all inputs high or all low where
# that serves, because a threshold gate keeps its output on every way from
# there to a side state, whatever order Icarus gives the input bits.
def edge_setup(cell, rising):
    function = cell_function(cell)
    table = function["table"]
    count = len(function["inputs"])
    start, target = ("0", "1") if rising else ("1", "0")
    presets = ["1" * count, "0" * count] + sorted(table)
    preset = next(vector for vector in presets if table[vector] == start)
    for others in itertools.product("01", repeat=len(function["inputs"]) - 1):
        for level in "01":
            before = level + "".join(others)
            after = ("1" if level == "0" else "0") + "".join(others)
            if (next_output(table, before, start) == start
                    and next_output(table, after, start) == target):
                return preset, before, after
    raise AssertionError(f"{cell}: no side state lets a move O to {target}")


def measured_delays(cell, models, power, folder):
    folder.mkdir(exist_ok=True)
    rise_preset, rise_before, rise_after = edge_setup(cell, True)
    fall_preset, fall_before, fall_after = edge_setup(cell, False)
    body = (apply(rise_preset) + apply(rise_before)
            + "        start = $realtime;\n" + apply(rise_after)
            + '        $display("rise %0.6f %b", rise_time - start, O);\n'
            + apply(fall_preset) + apply(fall_before)
            + "        start = $realtime;\n" + apply(fall_after)
            + '        $display("fall %0.6f %b", fall_time - start, O);\n')
    lines = simulate(folder, logic_bench(cell, power, body), models / f"{cell}.v", power)
    figures = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("rise", "fall"):
            assert words[2] == ("1" if words[0] == "rise" else "0"), line
            figures[words[0]] = float(words[1])
    return figures["rise"], figures["fall"]


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_simulated_delays_equal_specify(models, cell, tmp_path):
    rise, fall = specify_paths((models / f"{cell}.v").read_text())["a"]
    assert (rise, fall) == SPECIFY[cell]["a"]
    simulated = measured_delays(cell, models, False, tmp_path)
    assert [picoseconds(value) for value in simulated] == [picoseconds(rise), picoseconds(fall)]


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_swapped_rise_and_fall_change_delays(models, swapped_models, cell, tmp_path):
    rise, fall = SPECIFY[cell]["a"]
    assert specify_paths((swapped_models / f"{cell}.v").read_text())["a"] == (fall, rise)
    original = measured_delays(cell, models, False, tmp_path / "original")
    swapped = measured_delays(cell, swapped_models, False, tmp_path / "swapped")
    assert [picoseconds(value) for value in swapped] == [picoseconds(fall), picoseconds(rise)]
    assert swapped != original


@pytest.mark.parametrize("power", POWER)
def test_tie_outputs(models, power, tmp_path):
    bench = ("`timescale 1ns / 1ps\n"
             "module bench;\n"
             "    wire HI, LO;\n"
             + instance("tiehl", power, [".HI(HI)", ".LO(LO)"])
             + '    initial begin #1 $display("%b %b", HI, LO); $finish; end\n'
             "endmodule\n")
    assert simulate(tmp_path, bench, models / "tiehl.v", power)[0] == "1 0"


@pytest.mark.parametrize("power", POWER)
@pytest.mark.parametrize("cell", SUPPLY_CELLS)
def test_supply_cells_have_only_supply_ports(models, cell, power, tmp_path):
    bench = ("`timescale 1ns / 1ps\n"
             "module bench;\n"
             + instance(cell, power, [])
             + '    initial begin #1 $display("built"); $finish; end\n'
             "endmodule\n")
    assert simulate(tmp_path, bench, models / f"{cell}.v", power)[0] == "built"

    # a signal port must be refused
    wrong = bench.replace("dut (", "dut (.a(1'b0)" + (", " if power else ""))
    (tmp_path / "wrong.v").write_text(wrong)
    result = iverilog(tmp_path / "wrong.vvp", tmp_path / "wrong.v", models / f"{cell}.v", power=power)
    assert result.returncode != 0


# ==============================================================================
# Generator failures
# ==============================================================================

GENERATOR_FAULTS = [
    # liberty                       cells      message
    ("verilog_no_fall.lib",        ["g12x1"], "g12x1: no cell_fall figure for b to O"),
    ("verilog_time_ps.lib",        ["g12x1"], "time_unit is '1ps', expected 1ns"),
    ("liberty_garbled.lib",        ["g12x1"], "liberty_garbled.lib:14: expected ':'"),
    ("liberty_table_rows.lib",     ["g12x1"], "library (table_rows_case): no attribute 'time_unit'"),
    ("nofile.lib",                 ["g12x1"], "nofile.lib: no such readable file"),
    ("verilog_tt.lib",             ["g22x2"], "no cell (g22x2)"),
    ("verilog_tt.lib",             ["nocell"], "unknown cell 'nocell'"),
]


@pytest.mark.parametrize("liberty, cells, message", GENERATOR_FAULTS,
                         ids=[f"{row[0]}-{row[1][0]}" for row in GENERATOR_FAULTS])
def test_generator_fails(liberty, cells, message, tmp_path):
    outdir = tmp_path / "verilog"
    result = generate(CASES / liberty, outdir, *cells)
    assert result.returncode == 1
    assert message in result.stderr
    assert not outdir.exists() or not list(outdir.iterdir())


def test_missing_fall_fails_only_for_its_cell(tmp_path):
    text = (CASES / "verilog_time_ps.lib").read_text().replace('"1ps"', '"1ns"')
    twin = tmp_path / "twin.lib"
    twin.write_text(text)
    outdir = tmp_path / "verilog"
    result = generate(twin, outdir, "g12x1")
    assert result.returncode == 0, result.stderr
    assert specify_paths((outdir / "g12x1.v").read_text()) == {"a": (0.120, 0.180), "b": (0.130, 0.190)}


def test_wrong_table_size_fails_generator(tmp_path):
    text = CASE_LIBERTY.read_text()
    row = '"0.1700000000, 0.1900000000, 0.5100000000", \\\n'
    assert text.index(row) < text.index('cell ("g33x1")')
    broken = tmp_path / "short_row.lib"
    broken.write_text(text.replace(row, '"0.1700000000, 0.1900000000", \\\n', 1))
    outdir = tmp_path / "verilog"
    result = generate(broken, outdir, "g22x1")
    assert result.returncode == 1
    assert "row 1 holds 2 values for 3 index points" in result.stderr
    assert not list(outdir.glob("*"))


def case_variant(tmp_path, old, new):
    text = CASE_LIBERTY.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


TEMPLATE_VARIABLES = ('variable_1 : "input_net_transition";\n'
                      '        variable_2 : "total_output_net_capacitance";\n'
                      '        index_1("1, 2, 3");')


def test_variables_in_either_order(tmp_path):
    swapped = TEMPLATE_VARIABLES.replace("input_net_transition", "@").replace(
        "total_output_net_capacitance", "input_net_transition").replace("@", "total_output_net_capacitance")
    liberty = case_variant(tmp_path, TEMPLATE_VARIABLES, swapped)
    outdir = tmp_path / "verilog"
    result = generate(liberty, outdir, "g22x1")
    assert result.returncode == 0, result.stderr
    text = (outdir / "g22x1.v").read_text()
    assert "// Grid point: input transition 0.0050000000 ns, load 0.1000000000 pF.\n" in text
    assert specify_paths(text) == SPECIFY["g22x1"]


@pytest.mark.parametrize("replacement, message", [
    ("related_pin_transition", "variable_2 is 'related_pin_transition', expected"),
    ("input_net_transition", "both indices are input_net_transition"),
])
def test_unknown_table_variable_fails(replacement, message, tmp_path):
    liberty = case_variant(tmp_path, TEMPLATE_VARIABLES,
                           TEMPLATE_VARIABLES.replace("total_output_net_capacitance", replacement))
    outdir = tmp_path / "verilog"
    result = generate(liberty, outdir, "g22x1")
    assert result.returncode == 1
    assert message in result.stderr
    assert "verilog_tt.lib" not in result.stderr and "variant.lib:" in result.stderr
    assert not list(outdir.glob("*"))


# ==============================================================================
# Black boxes in Yosys
# ==============================================================================

BLACKBOX = {False: "obthr12__blackbox.v", True: "obthr12__blackbox_pp.v"}
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}
READERS = ["read_verilog", "read_slang"]
COMPARATOR = [Path("block") / "cmp4_dr.v", Path("block") / "xor_dr.v"]


@functools.lru_cache(maxsize=None)
def library_cells():
    result = run(["tclsh", "tcl/config.tcl", "cells", "signoff/obthr12.toml"])
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def subckt_ports(path, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    assert match, f"{path}: no .SUBCKT {cell}"
    return match.group(1).split()


def blackbox_modules(text):
    modules = {}
    for name, ports in re.findall(r"^module (\w+) \((.*?)\);$", text, re.MULTILINE | re.DOTALL):
        modules[name] = re.findall(r"(input|output) +wire +(\w+)", ports)
    return modules


def generate_blackboxes(cdl_dir, outdir, *cells):
    return run(["tclsh", str(GENERATOR), "-blackbox", str(cdl_dir), str(outdir), *cells])


def yosys(reader, sources, top="cmp4_dr", power=False, check=True):
    define = " -DUSE_POWER_PINS" if power else ""
    steps = [f"{reader}{define} {' '.join(str(path) for path in group)}" for group in sources]
    if check:
        steps.append(f"hierarchy -check -top {top}")
    result = run(["yosys", "-p", "; ".join(steps)])
    warnings = [line for line in result.stdout.splitlines()
                if re.match(r"warning:", line, re.IGNORECASE) or ": warning:" in line]
    return result, warnings


# Every library cell once, connected by name, with the supplies of its
# schematic under USE_POWER_PINS
def every_cell_netlist(path):
    lines = ["module every_cell (", "`ifdef USE_POWER_PINS", "    inout VPWR, VGND, VPB, VNB,",
             "`endif", "    input a, b, c,", "    output " + ", ".join(
                 f"{cell}_O" for cell in library_cells() if cell_function(cell)["outputs"]),
             ");"]
    for cell in library_cells():
        function = cell_function(cell)
        pins = [f".{pin}({pin})" for pin in function["inputs"]]
        pins += [f".{pin}({cell}_{pin})" for pin in function["outputs"]]
        supplies = [pin for pin in subckt_ports(ROOT / "cdl" / f"{cell}.cdl", cell) if pin in SUPPLIES]
        lines.append(f"    {cell} u_{cell} (")
        lines.append("        " + ", ".join(pins))
        lines.append("`ifdef USE_POWER_PINS")
        lines.append("        " + (", " if pins else "") + ", ".join(f".{pin}({pin})" for pin in supplies))
        lines.append("`endif")
        lines.append("    );")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def blackboxes(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("blackbox")
    result = generate_blackboxes(ROOT / "cdl", outdir, *library_cells())
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in outdir.iterdir()) == sorted(BLACKBOX.values())
    return outdir


@pytest.mark.parametrize("power", POWER)
def test_blackbox_headers(blackboxes, power):
    lines = (blackboxes / BLACKBOX[power]).read_text().splitlines()
    assert lines[0] == lines[2] == "// " + "=" * 78
    assert lines[1].startswith(f"// {BLACKBOX[power]}   black boxes")
    assert lines[3] == "// Generated by tcl/views/verilog.tcl from tcl/cells.tcl and cdl/; do not edit."


@pytest.mark.parametrize("power", POWER)
def test_blackbox_ports_follow_the_schematic(blackboxes, power):
    modules = blackbox_modules((blackboxes / BLACKBOX[power]).read_text())
    assert list(modules) == library_cells()
    for cell, ports in modules.items():
        expected = [pin for pin in subckt_ports(ROOT / "cdl" / f"{cell}.cdl", cell)
                    if power or pin not in SUPPLIES]
        assert [pin for _, pin in ports] == expected, cell
        outputs = cell_function(cell)["outputs"]
        assert all((direction == "output") == (pin in outputs) for direction, pin in ports), cell
    if not power:
        assert [modules[cell] for cell in ("tap", "fill1", "fill2")] == [[], [], []]


def test_blackbox_order_is_read_from_the_schematic(tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    (cdl / "g12x1.cdl").write_text(".SUBCKT g12x1 O VPWR VPB VNB VGND b a\n.ENDS\n")
    result = generate_blackboxes(cdl, tmp_path / "out", "g12x1")
    assert result.returncode == 0, result.stderr
    plain = blackbox_modules((tmp_path / "out" / BLACKBOX[False]).read_text())
    powered = blackbox_modules((tmp_path / "out" / BLACKBOX[True]).read_text())
    assert [pin for _, pin in plain["g12x1"]] == ["O", "b", "a"]
    assert [pin for _, pin in powered["g12x1"]] == ["O", "VPWR", "VPB", "VNB", "VGND", "b", "a"]


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("power", POWER)
def test_every_cell_links(blackboxes, reader, power, tmp_path):
    netlist = every_cell_netlist(tmp_path / "every_cell.v")
    result, warnings = yosys(reader, [[blackboxes / BLACKBOX[power]], [netlist]], top="every_cell",
                             power=power)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert warnings == []


# Nets carry the names of the pins they join, so each X line of the deck
# must repeat the .SUBCKT line of the cell's schematic.
def test_write_spice_follows_the_schematic(blackboxes, tmp_path):
    netlist = every_cell_netlist(tmp_path / "every_cell.v")
    deck = tmp_path / "every_cell.sp"
    result = run(["yosys", "-q", "-p",
                  f"read_verilog -DUSE_POWER_PINS {blackboxes / BLACKBOX[True]}; "
                  f"read_verilog -DUSE_POWER_PINS {netlist}; hierarchy -check -top every_cell; "
                  f"write_spice {deck}"])
    assert result.returncode == 0, result.stderr
    instances = {}
    for line in deck.read_text().splitlines():
        if line.startswith("X"):
            *nodes, cell = line.split()[1:]
            instances[cell] = nodes
    assert sorted(instances) == sorted(library_cells())
    for cell, nodes in instances.items():
        outputs = cell_function(cell)["outputs"]
        expected = [f"{cell}_{pin}" if pin in outputs else pin
                    for pin in subckt_ports(ROOT / "cdl" / f"{cell}.cdl", cell)]
        assert nodes == expected, cell


# The comparator connects no supplies, so slang notes each supply input of
# the powered black boxes as unconnected, and nothing else.
@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("power", POWER)
def test_comparator_links_against_committed_blackboxes(reader, power):
    blackbox = Path("verilog") / BLACKBOX[power]
    result, warnings = yosys(reader, [[blackbox], COMPARATOR])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    unconnected = [re.search(r"input port '(\w+)' has no connection", line) for line in warnings]
    if power and reader == "read_slang":
        assert warnings and all(match and match.group(1) in SUPPLIES for match in unconnected), warnings
    else:
        assert warnings == []


def test_unknown_cell_fails_hierarchy_check(tmp_path):
    netlist = tmp_path / "cmp4_dr.v"
    text = (ROOT / COMPARATOR[0]).read_text()
    assert "g22x1 u_eq_eqr_1" in text
    netlist.write_text(text.replace("g22x1 u_eq_eqr_1", "g22x9 u_eq_eqr_1"))
    sources = [[Path("verilog") / BLACKBOX[False]], [netlist, COMPARATOR[1]]]

    read, _ = yosys("read_verilog", sources, check=False)
    assert read.returncode == 0, read.stdout[-3000:] + read.stderr
    checked, _ = yosys("read_verilog", sources)
    assert checked.returncode != 0
    assert "Module `\\g22x9' referenced in module `\\cmp4_dr'" in checked.stdout + checked.stderr


# slang refuses the unknown module while it elaborates, before hierarchy.
def test_unknown_cell_fails_slang(tmp_path):
    netlist = tmp_path / "cmp4_dr.v"
    netlist.write_text((ROOT / COMPARATOR[0]).read_text().replace("g22x1 u_eq_eqr_1", "g22x9 u_eq_eqr_1"))
    result, _ = yosys("read_slang", [[Path("verilog") / BLACKBOX[False]], [netlist, COMPARATOR[1]]])
    assert result.returncode != 0
    assert "unknown module 'g22x9'" in result.stdout + result.stderr


BLACKBOX_FAULTS = [
    # schematic text, or None for no file                cell     message
    (None,                                                "g12x1", "g12x1: no schematic"),
    (".SUBCKT g12x1 a VGND VNB VPB VPWR O\n.ENDS\n",        "g12x1", "has ports 'a VGND VNB VPB VPWR O', the cell table gives"),
    (".SUBCKT g12x1 a b b VGND VNB VPB VPWR O\n.ENDS\n",    "g12x1", "has ports 'a b b VGND VNB VPB VPWR O'"),
    (".SUBCKT g12x1 a b c VGND VNB VPB VPWR O\n.ENDS\n",    "g12x1", "has ports 'a b c VGND VNB VPB VPWR O'"),
    (".SUBCKT g12x2 a b VGND VNB VPB VPWR O\n.ENDS\n",      "g12x1", "has no .SUBCKT g12x1 line"),
    (".SUBCKT g12x1\n.ENDS\n",                              "g12x1", "has no .SUBCKT g12x1 line"),
    (".SUBCKT g12x1 a b VGND VNB VPB VPWR O\n.ENDS\n",      "nocell", "unknown cell 'nocell'"),
    (".SUBCKT g12x1 a b VGND VNB VPB VPWR O\n.ENDS\n",      "g22x1", "g22x1 is listed twice"),
]


# A good g22x1 comes first, so a fault in the second cell must leave neither
# file behind.
@pytest.mark.parametrize("text, cell, message", BLACKBOX_FAULTS,
                         ids=[f"{index}-{row[1]}" for index, row in enumerate(BLACKBOX_FAULTS)])
def test_blackbox_generator_fails(text, cell, message, tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    (cdl / "g22x1.cdl").write_text((ROOT / "cdl" / "g22x1.cdl").read_text())
    if text is not None:
        (cdl / "g12x1.cdl").write_text(text)
    outdir = tmp_path / "out"
    result = generate_blackboxes(cdl, outdir, "g22x1", cell)
    assert result.returncode == 1
    assert message in result.stderr
    assert not outdir.exists() or not list(outdir.iterdir())


def test_blackbox_usage(tmp_path):
    result = generate_blackboxes(ROOT / "cdl", tmp_path / "out")
    assert result.returncode == 2
    assert "-blackbox CDLDIR OUTDIR CELL" in result.stderr
    assert not (tmp_path / "out").exists()


# ==============================================================================
# Fixture and usage
# ==============================================================================

def test_fixture_is_cut_by_recorded_command(tmp_path):
    readme = (ROOT / "tests" / "fixtures" / "README.md").read_text()
    commands = [command for command in re.findall(r"```sh\n(.*?)```", readme, re.DOTALL)
                if FIXTURE.name in command]
    assert len(commands) == 1
    (tmp_path / "tests" / "fixtures").mkdir(parents=True)
    result = subprocess.run(["bash", "-euo", "pipefail", "-c", commands[0]], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    cut = (tmp_path / "tests" / "fixtures" / FIXTURE.name).read_text()
    assert cut == FIXTURE.read_text()


def test_usage():
    result = generate(CASE_LIBERTY, "build/unused")
    assert result.returncode == 2
    assert "usage:" in result.stderr
