# ==============================================================================
# test_char.py   characteriser: arcs, log reader, tables and lookup
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = ["tcl/cells.tcl", "tcl/char/setup.tcl", "tcl/char/deck.tcl",
           "tcl/char/results.tcl", "tcl/char/tables.tcl", "tcl/char/liberty.tcl",
           "tcl/views/liberty.tcl"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT_LIBERTY = ROOT / "lib" / "obthr12__tt_025C_1v80.lib"


# ==============================================================================
# Helpers
# ==============================================================================

def tcl(body, tmp_path):
    script = tmp_path / "query.tcl"
    lines = [f"source {{{ROOT / path}}}" for path in SOURCES]
    script.write_text("\n".join(lines) + "\n" + body + "\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                          timeout=120)


def tcl_ok(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def tcl_error(body, tmp_path):
    result = tcl(body, tmp_path)
    assert result.returncode != 0, f"expected an error, got: {result.stdout}"
    return result.stderr


def read_log_call(log_text, names):
    escaped = log_text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return f"puts [results::read_log {{{escaped}}} {{{' '.join(names)}}}]"


# ==============================================================================
# Arcs from the cell table
# ==============================================================================

ARC_COUNTS = {"g12x1": 4, "g13x1": 6, "g22x1": 4, "g22x2": 4, "g33x1": 6,
              "g23x1": 9, "g24w2x1": 14, "invx1": 2, "bufx2": 2}


@pytest.mark.parametrize("cell,count", ARC_COUNTS.items())
def test_arc_count(cell, count, tmp_path):
    assert tcl_ok(f"puts [llength [cells::arcs {cell}]]", tmp_path) == str(count)


def test_arc_total_is_fifty_one(tmp_path):
    total = tcl_ok("set n 0\nforeach c [cells::logic_cells] "
                   "{incr n [llength [cells::arcs $c]]}\nputs $n", tmp_path)
    assert total == "51"


def test_g23x1_rise_of_a_has_two_side_states(tmp_path):
    out = tcl_ok("foreach arc [cells::arcs g23x1] {if {[dict get $arc pin] eq \"a\" && "
                 "[dict get $arc edge] eq \"rise\"} {puts [dict get $arc vector_before]}}",
                 tmp_path)
    assert out.split() == ["001", "010"]


def test_c_element_arc_starts_from_the_held_output(tmp_path):
    out = tcl_ok("foreach arc [cells::arcs g22x1] {puts \"[dict get $arc pin] "
                 "[dict get $arc edge] [dict get $arc before] [dict get $arc side]\"}",
                 tmp_path)
    assert out.splitlines() == ["a rise 0 b 1", "a fall 1 b 0", "b rise 0 a 1", "b fall 1 a 0"]


def test_inverter_arcs_are_negative(tmp_path):
    out = tcl_ok("foreach arc [cells::arcs invx1] {puts \"[dict get $arc edge] "
                 "[dict get $arc output_edge]\"}", tmp_path)
    assert out.splitlines() == ["rise fall", "fall rise"]


def test_quiet_edges_leave_the_output(tmp_path):
    out = tcl_ok(
        "foreach c [cells::logic_cells] {foreach e [cells::quiet_edges $c] {"
        "set before [dict get $e before]\n"
        "set after [cells::next_output $c [dict get $e vector_after] $before]\n"
        "if {$after != $before} {puts \"$c $e\"}}}\nputs done", tmp_path)
    assert out == "done"


def test_leakage_states_hold_both_outputs(tmp_path):
    out = tcl_ok("puts [cells::leakage_states g22x1]", tmp_path)
    assert out == "{00 0} {01 0} {01 1} {10 0} {10 1} {11 1}"


def test_start_vector_reaches_hold_from_its_rail(tmp_path):
    out = tcl_ok("puts [deck::start_vector g22x1 10 1]\nputs [deck::start_vector g22x1 10 0]\n"
                 "puts [deck::start_vector g12x1 10 1]", tmp_path)
    assert out.split() == ["11", "00", "10"]


def test_held_states_settle_in_the_transient(tmp_path):
    body = ("set circuits [deck::circuits {g22x1 g12x1}]\n"
            "foreach held {0 1} {puts [join [deck::static_prints $circuits 1.8 $held {[length(%s)-1]}] |]}")
    decided, held = tcl_ok(body, tmp_path).splitlines()

    # g22x1 holds O at 01 and 10, either way; its 00 and 11 and every
    # state of g12x1 are decided by the inputs
    held_ids = re.findall(r"let l(\d+) = ", held)
    decided_ids = re.findall(r"let l(\d+) = ", decided)
    assert len(held_ids) == 4 and len(decided_ids) == 2 + 4
    assert not set(held_ids) & set(decided_ids)
    assert held.count("[length(") == 2 * len(held_ids)
    assert "let l%s = -i(vdd%s)[length(i(vdd%s))-1]" % ((held_ids[0],) * 3) in held
    assert "let h%s_0 = v(o%s)[length(v(o%s))-1]/1.8" % ((held_ids[0],) * 3) in held


# ==============================================================================
# Log reader
# ==============================================================================

GOOD_LOG = """Circuit: * obthr12 characterisation
d1_00               =  3.942462e-10 targ=  1.644246e-09 trig=  1.250000e-09
q1_00               =  -1.94675e-14 from=  1.00000e-09 to=  5.00000e-09
f1_00               =  1.799e+00 at=  4.998e-09
l5 = 7.723004e-12
Note: Simulation executed from .control section
"""
NAMES = ["d1_00", "q1_00", "f1_00", "l5"]


def test_log_reader_reads_every_name(tmp_path):
    out = tcl_ok(read_log_call(GOOD_LOG, NAMES), tmp_path)
    assert out == "d1_00 3.942462e-10 q1_00 -1.94675e-14 f1_00 1.799e+00 l5 7.723004e-12"


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("l5 = 7.723004e-12\n", ""), "missing measurement: l5"),
    (lambda text: text + "Error: measure  t1_00  trig(TARG) : out of interval\n", "out of interval"),
    (lambda text: text + " meas tran d2_00 trig v(a) val=0.9 rise=1 failed!\n", "failed"),
    (lambda text: text.replace("3.942462e-10", "3.9x2e-10"), "is not a number"),
    (lambda text: text.replace("1.799e+00", "nan"), "nan"),
    (lambda text: text + "d1_00 = 4.1e-10 targ= 1e-9 trig= 1e-9\n", "measured twice"),
    (lambda text: text + "something ngspice said\n", "unread"),
    (lambda text: text + "Warning: singular matrix:  check nodes o3 and o3\n", "singular"),
])
def test_log_reader_fails(edit, message, tmp_path):
    stderr = tcl_error(read_log_call(edit(GOOD_LOG), NAMES), tmp_path)
    assert message in stderr


def test_log_reader_fails_on_empty_log(tmp_path):
    stderr = tcl_error(read_log_call("", NAMES), tmp_path)
    assert "missing measurement: d1_00" in stderr


# ==============================================================================
# Slowest side state
# ==============================================================================

SLOW = "dict create delay {{0.30 0.50}} transition {{0.11 0.21}} energy {{0.011 0.021}}"
FAST = "dict create delay {{0.20 0.60}} transition {{0.12 0.22}} energy {{0.012 0.022}}"


@pytest.mark.parametrize("order", ["$slow $fast", "$fast $slow"])
def test_slowest_side_state_in_both_orders(order, tmp_path):
    out = tcl_ok(f"set slow [{SLOW}]\nset fast [{FAST}]\n"
                 f"set t [tables::slowest [list {order}]]\n"
                 "puts [dict get $t delay]\nputs [dict get $t transition]\nputs [dict get $t energy]",
                 tmp_path)
    assert out.splitlines() == ["{0.30 0.60}", "{0.11 0.22}", "{0.011 0.022}"]


def test_slowest_refuses_no_arcs_and_garbled_delay(tmp_path):
    assert "no arcs" in tcl_error("tables::slowest {}", tmp_path)
    stderr = tcl_error(f"set slow [{SLOW}]\nset bad [dict create delay {{{{x 0.5}}}} "
                       "transition {{0 0}} energy {{0 0}}]\ntables::slowest [list $slow $bad]",
                       tmp_path)
    assert "not a number" in stderr


# ==============================================================================
# Grid and lookup
# ==============================================================================

def test_axes(tmp_path):
    out = tcl_ok("puts [setup::slews]\nputs [setup::loads 1]\nputs [setup::loads 2]", tmp_path)
    slews, loads_x1, loads_x2 = (line.split() for line in out.splitlines())
    assert slews[0] == "0.01" and slews[-1] == "1.5" and len(slews) == 7
    assert loads_x1[0] == "0.0005" and loads_x1[-1] == "0.1" and len(loads_x1) == 7
    assert loads_x2[-1] == "0.2"


def test_unknown_drive_and_corner_refused(tmp_path):
    assert "no load axis" in tcl_error("setup::loads 3", tmp_path)
    assert "unknown corner 'nokit'" in tcl_error("setup::corner nokit", tmp_path)


TABLE = "set i1 {0.01 0.1}\nset i2 {0.001 0.01}\nset rows {{1.0 2.0} {3.0 4.0}}\n"


@pytest.mark.parametrize("slew,load,value", [
    (0.01, 0.001, 1.0), (0.1, 0.01, 4.0), (0.055, 0.0055, 2.5), (0.1, 0.001, 3.0)])
def test_lookup_inside_the_axes(slew, load, value, tmp_path):
    out = tcl_ok(TABLE + f"puts [tables::lookup $i1 $i2 $rows {slew} {load}]", tmp_path)
    assert float(out) == pytest.approx(value)


@pytest.mark.parametrize("slew,load", [
    (0.1001, 0.005), (0.00999, 0.005), (0.05, 0.01001), (0.05, 0.000999)])
def test_lookup_just_past_the_axes_refused(slew, load, tmp_path):
    stderr = tcl_error(TABLE + f"tables::lookup $i1 $i2 $rows {slew} {load}", tmp_path)
    assert "outside the axis" in stderr


def test_stop_time_grows_with_ramp_and_load(tmp_path):
    out = tcl_ok("puts [setup::stop_time tt 0 0]\nputs [setup::stop_time tt 6 0]\n"
                 "puts [setup::stop_time tt 0 6]\nputs [setup::stop_time ss 0 6]", tmp_path)
    base, slow_ramp, big_load, slow_corner = map(float, out.split())
    assert base < slow_ramp and base < big_load < slow_corner


# ==============================================================================
# Liberty text
# ==============================================================================

def test_statetable_follows_the_truth_table(tmp_path):
    out = tcl_ok("puts [join [libfile::statetable g22x1] \\n]", tmp_path)
    assert "L L : - : L" in out and "H H : - : H" in out
    assert out.count(": - : N") == 2


def test_when_of_a_hold_state_names_the_output(tmp_path):
    out = tcl_ok("puts [libfile::when g22x1 01 1]\nputs [libfile::when g12x1 01 1]", tmp_path)
    assert out.splitlines() == ["!a&b&O", "!a&b"]


def test_liberty_expression(tmp_path):
    out = tcl_ok("puts [libfile::expression a+b*c]\nputs [libfile::expression !a]", tmp_path)
    assert out.splitlines() == ["(a) | (b&c)", "(!a)"]


# ==============================================================================
# Liberty against a direct ngspice run
# ==============================================================================

DIRECT_DECK = """* g12x1 a to O, direct run of one grid point
.lib "{models}" tt
.temp 25
.include "{netlist}"
vdd vdd 0 1.8
va a 0 pwl(0 0 1n 0 {rise_end}n 1.8 6n 1.8 {fall_end}n 0)
vb b 0 0
x1 a b 0 0 vdd vdd o g12x1
cl o 0 {load}p
.control
set num_threads=1
tran 1p 12n 0 10p
meas tran rise trig v(a) val=0.9 rise=1 targ v(o) val=0.9 rise=1
meas tran fall trig v(a) val=0.9 fall=1 targ v(o) val=0.9 fall=1
.endc
.end
"""


def test_liberty_delay_against_direct_ngspice(tmp_path):
    assert TT_LIBERTY.exists(), "no committed tt Liberty"
    netlist = ROOT / "build" / "extracted" / "g12x1.spice"
    assert netlist.exists(), "run make first: no extracted g12x1 netlist"

    # grid point 3, 3 of the committed tables
    out = tcl_ok(f"set lib [liberty::read {{{TT_LIBERTY}}}]\n"
                 "foreach kind {cell_rise cell_fall} {\n"
                 "  set t [liberty::timing_table $lib g12x1 O a $kind]\n"
                 "  puts \"$kind [lindex [dict get $t index_1] 3] [lindex [dict get $t index_2] 3] "
                 "[lindex [dict get $t values] 3 3]\"\n}", tmp_path)
    table = {}
    for line in out.splitlines():
        kind, slew, load, value = line.split()
        table[kind] = (float(slew), float(load), float(value))
    slew, load, _ = table["cell_rise"]
    ramp = slew / 0.6

    deck = tmp_path / "direct.sp"
    deck.write_text(DIRECT_DECK.format(
        models=PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice", netlist=netlist,
        rise_end=1 + ramp, fall_end=6 + ramp, load=load))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    measured = dict(re.findall(r"^(rise|fall)\s+=\s+(\S+)", run.stdout, re.MULTILINE))
    assert set(measured) == {"rise", "fall"}, run.stdout[-2000:]
    rise, fall = float(measured["rise"]) * 1e9, float(measured["fall"]) * 1e9

    # a swap of rise and fall would show, because they differ by far more
    assert abs(rise - fall) > 0.2 * min(rise, fall)
    assert table["cell_rise"][2] == pytest.approx(rise, rel=0.05)
    assert table["cell_fall"][2] == pytest.approx(fall, rel=0.05)


# ==============================================================================
# Liberty in OpenSTA and Yosys
# ==============================================================================

LIBERTIES = [ROOT / "lib" / "obthr12__tt_025C_1v80.lib", ROOT / "lib" / "obthr12__ss_100C_1v60.lib"]
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__or2_1.lib"
FOOTPRINTS = {"g22x1": "g22", "g22x2": "g22", "g33x1": "g33", "g12x1": "or2", "g13x1": "or3",
              "g23x1": "g23", "g24w2x1": "g24w2", "invx1": "inv", "bufx2": "buf", "tiehl": "tie"}


# Exit status and every warning or error line of one tool reading a Liberty
def read_liberty(tool, path, tmp_path):
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nexit\n")
        command = ["sta", "-no_init", "-no_splash", "-exit", str(script)]
    else:
        command = ["yosys", "-p", f"read_liberty -lib {path}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.match(r"\s*(warning|error)\b", line, re.IGNORECASE)]
    return result.returncode, problems


# Waveform names that a driver_waveform attribute gives and no
# normalized_driver_waveform defines
def undefined_waveforms(text):
    named = set(re.findall(r"\bdriver_waveform(?:_rise|_fall)?\s*:\s*\"(\w+)\"", text))
    defined = set(re.findall(r"\bdriver_waveform_name\s*:\s*\"(\w+)\"", text))
    return named - defined


def cell_footprints(text):
    cells = re.split(r"^    cell \(\"(\w+)\"\) \{$", text, flags=re.MULTILINE)
    return {name: re.findall(r"^        cell_footprint : \"(\w+)\";$", body, re.MULTILINE)
            for name, body in zip(cells[1::2], cells[2::2])}


@pytest.mark.parametrize("tool", ["sta", "yosys"])
@pytest.mark.parametrize("liberty", LIBERTIES, ids=["tt", "ss"])
def test_liberty_reads_without_warning(tool, liberty, tmp_path):
    status, problems = read_liberty(tool, liberty, tmp_path)
    assert status == 0 and problems == [], problems


# An unknown related pin makes OpenSTA warn, a missing colon stops both.
@pytest.mark.parametrize("tool, old, new", [
    ("sta",   'related_pin : "b";',    'related_pin : "z";'),
    ("sta",   'cell_footprint : "g22"', 'cell_footprint "g22"'),
    ("yosys", 'cell_footprint : "g22"', 'cell_footprint "g22"'),
    ("sta",   None,                    None),
    ("yosys", None,                    None),
])
def test_liberty_read_shows_problems(tool, old, new, tmp_path):
    path = tmp_path / "edited.lib"
    if old is not None:
        text = LIBERTIES[0].read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    status, problems = read_liberty(tool, path, tmp_path)
    assert status != 0 or problems


@pytest.mark.parametrize("liberty", LIBERTIES, ids=["tt", "ss"])
def test_liberty_footprints(liberty):
    footprints = cell_footprints(liberty.read_text())
    assert footprints
    assert footprints == {cell: [FOOTPRINTS[cell]] for cell in footprints}


@pytest.mark.parametrize("liberty", LIBERTIES + [FIXTURE], ids=["tt", "ss", "kit_or2_1"])
def test_liberty_names_no_undefined_waveform(liberty):
    assert undefined_waveforms(liberty.read_text()) == set()


def test_undefined_waveform_is_found():
    text = LIBERTIES[0].read_text().replace(
        "        area :", '        driver_waveform_rise : "ramp";\n        area :', 1)
    assert undefined_waveforms(text) == {"ramp"}
    fixture = FIXTURE.read_text()
    assert undefined_waveforms(fixture.replace('driver_waveform_name : "ramp"', 'driver_waveform_name : "step"')) == {"ramp"}


def test_footprint_of_every_table_cell(tmp_path):
    out = tcl_ok("foreach cell [cells::names] {\n"
                 "  if {[catch {libfile::footprint $cell} name]} {set name -}\n"
                 "  puts \"$cell $name\"\n}", tmp_path)
    names = dict(line.split() for line in out.splitlines())
    assert names == {**FOOTPRINTS, "tap": "-", "fill1": "-", "fill2": "-"}
    assert "a tap cell has no Liberty footprint" in tcl_error("libfile::footprint tap", tmp_path)


# Weights in both orders, and a threshold gate without hysteresis
FOOTPRINT_TABLE = """cells::read_table {
    p1  threshold  2  {a 2 b 1}      yes  {a b}    O  -  1
    p2  threshold  2  {a 1 b 2}      yes  {a b}    O  -  1
    p3  threshold  2  {a 1 b 1 c 1}  no   {a b c}  O  -  1
    p4  threshold  1  {a 2 b 1}      yes  {a b}    O  -  2
    p5  threshold  3  {a 1 b 2 c 1}  yes  {a b c}  O  -  1
}
foreach cell {p1 p2 p3 p4 p5} {puts [libfile::footprint $cell]}
"""


def test_footprint_spells_weights(tmp_path):
    assert tcl_ok(FOOTPRINT_TABLE, tmp_path).split() == ["g22w2", "g22w12", "th23", "or2", "g33w12"]


# ==============================================================================
# Command line
# ==============================================================================

def characterise(*arguments, env=None):
    return subprocess.run(["tclsh", str(ROOT / "tcl/char/characterise.tcl"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


@pytest.mark.parametrize("arguments,message", [
    (("simulate", "nokit", "RUN", "build/extracted", "g22x1"), "unknown corner 'nokit'"),
    (("simulate", "tt", "RUN", "build/extracted", "g99x1"), "unknown cell 'g99x1'"),
    (("simulate", "tt", "RUN", "build/extracted", "tap", "fill1"), "no logic cell"),
    (("simulate", "tt", "RUN", "build/extracted", "tiehl", "tap"), "no logic cell"),
    (("measure", "tt", "RUN", "build/extracted", "g22x1"), "unknown stage 'measure'"),
    (("liberty", "tt", "RUN", "build/lef", "OUT.lib"), "expected at least 6 arguments"),
])
def test_command_line_refused(arguments, message, tmp_path):
    arguments = [str(tmp_path / word) if word in ("RUN", "OUT.lib") else word
                 for word in arguments]
    result = characterise(*arguments)
    assert result.returncode == 2
    assert message in result.stderr


def test_simulate_without_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = characterise("simulate", "tt", str(tmp_path / "run"), "build/extracted", "g12x1",
                          env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_liberty_without_log_fails(tmp_path):
    result = characterise("liberty", "tt", str(tmp_path / "run"), "build/lef",
                          str(tmp_path / "out.lib"), "g12x1")
    assert result.returncode == 1
    assert "no ngspice log" in result.stderr
    assert not (tmp_path / "out.lib").exists()


def test_liberty_from_garbled_log_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "ngspice.log").write_text(GOOD_LOG)
    result = characterise("liberty", "tt", str(run), "build/lef", str(tmp_path / "out.lib"),
                          "g12x1")
    assert result.returncode == 1
    assert "missing measurement" in result.stderr
    assert not (tmp_path / "out.lib").exists()
