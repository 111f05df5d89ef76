# ==============================================================================
# test_char_units.py   characteriser parts on small hand-made data
# ==============================================================================

import re

import pytest

from test_char import CASES, tcl_error, tcl_ok


def tcl_rows(text):
    return [[float(value) for value in row.split()] for row in re.findall(r"\{([^{}]*)\}", text)]


def tcl_dict(values):
    return " ".join(f"{name} {value}" for name, value in values.items())


def without_header(text, comment):
    lines = text.split("\n")
    while lines and lines[0].startswith(comment):
        lines.pop(0)
    return "\n".join(lines)


# ==============================================================================
# Table builder
# ==============================================================================

# A two-point grid keeps the data set small. Circuit 1 is the rising arc of
# g12x1 from a, 2 its falling arc and 3 a quiet rise of a with b high.
SMALL_GRID = "set ::setup::points 2\nset corner [setup::corner tt]\n"

CIRCUITS = """set circuits {
    {pin a edge rise side {b 0} before 0 vector_before 00 vector_after 10 output_edge rise id 1 cell g12x1 role arc}
    {pin a edge fall side {b 0} before 1 vector_before 10 vector_after 00 output_edge fall id 2 cell g12x1 role arc}
    {pin a edge rise side {b 1} before 1 vector_before 01 vector_after 11 id 3 cell g12x1 role quiet}
    {id 4 cell g12x1 role leakage vector_before 00 before 0}
    {id 5 cell g12x1 role leakage vector_before 10 before 1}
    {id 6 cell g12x1 role leakage vector_before 01 before 1}
}
"""

# Leakage is set high, so that its share of the event energy shows.
LEAKAGE = {"l4": 1e-7, "l5": 2e-7, "l6": 3e-7}
# Output levels of the static states, as shares of the supply
HELD = {"h4_0": 0.0, "h5_0": 1.0, "h6_0": 0.999}
LOADS = [0.0005, 0.1]
FINAL = {1: 1.8, 2: 0.0}


def arc_values():
    values = dict(LEAKAGE)
    values.update(HELD)
    values.update({"c1": -3.6e-15, "c2": 4.5e-15, "c3": -5.4e-15})
    for i in range(2):
        for j in range(2):
            tag = f"_{i}{j}"
            values[f"q1{tag}"] = -(11 + 2 * i + j) * 1e-15 - LOADS[j] * 1e-12 * 1.8
            values[f"q2{tag}"] = -(21 + 2 * i + j) * 1e-15
            for circuit in (1, 2):
                values[f"d{circuit}{tag}"] = (100 * circuit + 10 * i + j) * 1e-12
                values[f"t{circuit}{tag}"] = (500 * circuit + 10 * i + j) * 1e-12
                values[f"f{circuit}{tag}"] = FINAL[circuit]
        values[f"q3_{i}0"] = -(40 + i) * 1e-15
    return values


def build(values, extra=""):
    return (SMALL_GRID + CIRCUITS + f"set values [dict create {tcl_dict(values)}]\n" + extra
            + "set data [tables::build $corner g12x1 $circuits $values]\n")


def test_small_data_set_names_are_the_expected_names(tmp_path):
    out = tcl_ok(SMALL_GRID + CIRCUITS + "puts [tables::expected_names $circuits]", tmp_path)
    assert sorted(out.split()) == sorted(arc_values())


def test_table_builder_on_arcs_and_a_quiet_edge(tmp_path):
    out = tcl_ok(build(arc_values()) + """
set arcs [dict get $data g12x1 arcs]
puts [lsort [dict keys $arcs]]
foreach key {{a rise} {a fall}} {
    set arc [lindex [dict get $arcs $key] 0]
    puts [dict get $arc delay]
    puts [dict get $arc transition]
    puts [dict get $arc energy]
}
puts [dict keys [dict get $data g12x1 quiet]]
puts [dict get $data g12x1 quiet {a rise} energy]
puts [dict keys [dict get $data g12x1 capacitance]]
puts [dict get $data g12x1 capacitance {a rise}]
puts [dict get $data g12x1 capacitance {a fall}]
foreach {i j} {0 0 0 1 1 0 1 1} {
    puts [setup::stop_time tt $i $j]
}
puts [setup::loads 1]
puts $::setup::edge_at""", tmp_path)
    lines = out.splitlines()
    assert lines[0] == "{a fall} {a rise}"
    rise_delay, rise_transition, rise_energy = map(tcl_rows, lines[1:4])
    fall_delay, fall_transition, fall_energy = map(tcl_rows, lines[4:7])
    assert lines[7] == "{a rise}"
    quiet_energy = [float(value) for value in lines[8].split()]
    assert lines[9] == "{a rise} {a fall}"
    assert [float(value) for value in lines[10].split()] == [pytest.approx(0.002),
                                                             pytest.approx(0.003)]
    assert float(lines[11]) == pytest.approx(0.0025)
    stop = dict(zip([(0, 0), (0, 1), (1, 0), (1, 1)], map(float, lines[12:16])))
    assert [float(value) for value in lines[16].split()] == LOADS
    window = {point: (stop[point] - float(lines[17])) * 1e-9 for point in stop}

    assert rise_delay == [[pytest.approx(0.1), pytest.approx(0.101)],
                          [pytest.approx(0.11), pytest.approx(0.111)]]
    assert fall_delay == [[pytest.approx(0.2), pytest.approx(0.201)],
                          [pytest.approx(0.21), pytest.approx(0.211)]]
    assert rise_transition == [[pytest.approx(0.5), pytest.approx(0.501)],
                               [pytest.approx(0.51), pytest.approx(0.511)]]
    assert fall_transition == [[pytest.approx(1.0), pytest.approx(1.001)],
                               [pytest.approx(1.01), pytest.approx(1.011)]]

    # supply charge less leakage over the window, less the load charge on a rise
    values = arc_values()
    for circuit, energy, leakage, rise in ((1, rise_energy, 1e-7, True),
                                           (2, fall_energy, 2e-7, False)):
        for i in range(2):
            for j in range(2):
                charge = values[f"q{circuit}_{i}{j}"]
                expected = (-charge * 1.8 - leakage * 1.8 * window[i, j]) * 1e12
                if rise:
                    expected -= LOADS[j] * 1.8 * 1.8
                assert energy[i][j] == pytest.approx(expected, rel=1e-9)
    for i in range(2):
        charge = values[f"q3_{i}0"]
        expected = (-charge * 1.8 - 3e-7 * 1.8 * window[i, 0]) * 1e12
        assert quiet_energy[i] == pytest.approx(expected, rel=1e-9)


# The output at the last grid point is off its rail by this fraction of the
# settle limit.
@pytest.mark.parametrize("circuit", [1, 2])
@pytest.mark.parametrize("fraction", [0.97, -0.97])
def test_output_just_inside_the_settle_share_is_kept(circuit, fraction, tmp_path):
    extra = (f"dict set values f{circuit}_11 "
             f"[expr {{{FINAL[circuit]} + {fraction} * $::setup::settled_share * 1.8}}]\n")
    edge = "rise" if circuit == 1 else "fall"
    out = tcl_ok(build(arc_values(), extra)
                 + f"puts [dict get [lindex [dict get $data g12x1 arcs {{a {edge}}}] 0] delay]",
                 tmp_path)
    assert tcl_rows(out)[1][1] == pytest.approx(0.1 * circuit + 0.011)


@pytest.mark.parametrize("circuit", [1, 2])
@pytest.mark.parametrize("fraction", [1.03, -1.03])
def test_output_just_outside_the_settle_share_fails(circuit, fraction, tmp_path):
    extra = (f"dict set values f{circuit}_11 "
             f"[expr {{{FINAL[circuit]} + {fraction} * $::setup::settled_share * 1.8}}]\n")
    stderr = tcl_error(build(arc_values(), extra), tmp_path)
    assert "point _11: O ends at" in stderr and "not settled" in stderr


def test_table_builder_refuses_missing_value_and_wrong_charge(tmp_path):
    values = arc_values()
    del values["d1_10"]
    assert "no measurement d1_10" in tcl_error(build(values), tmp_path)

    values = arc_values()
    values["c2"] = -values["c2"]
    assert "wrong sign for a fall edge" in tcl_error(build(values), tmp_path)


# A state just past a tenth of the supply from its level is lost, on
# either side: state 4 is held low, state 5 high.
@pytest.mark.parametrize("name, level, lost", [
    ("h4_0", 0.099, False), ("h4_0", 0.101, True),
    ("h5_0", 0.901, False), ("h5_0", 0.899, True),
])
def test_static_state_must_hold(name, level, lost, tmp_path):
    values = arc_values()
    values[name] = level
    if lost:
        stderr = tcl_error(build(values), tmp_path)
        state = name[1]
        assert f"static state {state}, g12x1" in stderr and f"settled at {level} of the supply" in stderr
    else:
        tcl_ok(build(values), tmp_path)


def test_static_state_level_missing_fails(tmp_path):
    values = arc_values()
    del values["h6_0"]
    assert "no measurement h6_0" in tcl_error(build(values), tmp_path)


# ==============================================================================
# Log reader on the characteriser's own log
# ==============================================================================

LOG_NAMES = ["q1_00", "d1_00", "t1_00", "f1_00", "l9"]


def read_log_case(tmp_path, edit=lambda text: text):
    # The file is read by Tcl in its default translation, as the characteriser
    # reads its log, because ngspice ends each Reference value with a return.
    text = without_header((CASES / "char_tt_ngspice_log.txt").read_bytes().decode(), "#")
    log = tmp_path / "ngspice.log"
    log.write_bytes(edit(text).encode())
    return (f"set handle [open {{{log}}}]\nset text [read $handle]\nclose $handle\n"
            f"puts [results::read_log $text {{{' '.join(LOG_NAMES)}}}]")


def test_log_reader_on_the_characteriser_log(tmp_path):
    text = (CASES / "char_tt_ngspice_log.txt").read_bytes().decode()
    assert text.count("Reference value") > 1 and "\r" in text
    out = tcl_ok(read_log_case(tmp_path), tmp_path)
    assert out == ("q1_00 -9.01924e-15 d1_00 1.278376e-10 t1_00 5.224378e-11 "
                   "f1_00 1.799999e+00 l9 1.510535e-12")


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("l9 = 1.510535e-12\n", ""), "missing measurement: l9"),
    (lambda text: text.replace("Reference value :  0.00000e+00\r\n",
                               "Reference value :  0.00000e+00 ohm\r\n"), "unread"),
    (lambda text: text.replace("No. of Data Rows : 1\n", "No. of Data Rows : one\n"), "unread"),
    (lambda text: text.replace("t1_00               =  5.224378e-11",
                               "t1_00               =  5.22x378e-11"), "is not a number"),
])
def test_log_reader_fails_on_an_edited_characteriser_log(edit, message, tmp_path):
    stderr = tcl_error(read_log_case(tmp_path, edit), tmp_path)
    assert message in stderr


# ngspice may reach the static states' operating point by gmin stepping,
# whose notes are read only there; tables::held_states then judges the
# states. Anywhere else, and a failed stepping, they fail the run.
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_gmin_stepping_of_the_static_states_is_read(tmp_path):
    out = tcl_ok(read_log_case(tmp_path, lambda text: text.replace("l9 = ", GMIN + "l9 = ")),
                 tmp_path)
    assert out.endswith("l9 1.510535e-12")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("f1_00 ", GMIN + "f1_00 "), "unread: Note: Starting dynamic gmin stepping"),
    (lambda text: text.replace("l9 = ", "Warning: Dynamic gmin stepping failed\nl9 = "), "failed"),
], ids=["before_static_states", "stepping_failed"])
def test_gmin_stepping_elsewhere_fails(edit, message, tmp_path):
    assert message in tcl_error(read_log_case(tmp_path, edit), tmp_path)


# ==============================================================================
# Liberty writer
# ==============================================================================

# One g22x1 on the two-point grid. Every table holds its own numbers, and
# each maximum lies first in one list and second in another.
LIBERTY_DATA = SMALL_GRID + """set data [dict create g22x1 [dict create \\
    slews {0.01 1.5} \\
    loads {0.0005 0.1} \\
    leakage {{00 0} 5e-12 {01 0} 1e-11 {01 1} 2e-11 {10 0} 1.5e-11 {10 1} 2.5e-11 {11 1} 4e-12} \\
    capacitance {{a rise} {0.0021 0.0023} {a fall} {0.0025 0.0022} {b rise} {0.0031 0.0024} {b fall} 0.0027} \\
    quiet {
        {a rise} {energy {0.0011 0.0012}}
        {a fall} {energy {0.0013 0.0014}}
        {b rise} {energy {0.0015 0.0016}}
        {b fall} {energy {0.0017 0.0018}}
    } \\
    arcs {
        {a rise} {{edge rise delay {{0.11 0.12} {0.13 0.14}} transition {{0.051 0.052} {0.053 0.054}} energy {{0.0051 0.0052} {0.0053 0.0054}}}}
        {a fall} {{edge fall delay {{0.21 0.22} {0.23 0.24}} transition {{0.061 0.062} {0.063 0.064}} energy {{0.0061 0.0062} {0.0063 0.0064}}}}
        {b rise} {{edge rise delay {{0.31 0.32} {0.33 0.34}} transition {{0.071 0.072} {0.073 0.074}} energy {{0.0071 0.0072} {0.0073 0.0074}}}}
        {b fall} {{edge fall delay {{0.41 0.42} {0.43 0.44}} transition {{0.081 0.082} {0.083 0.084}} energy {{0.0081 0.0082} {0.0083 0.0084}}}}
    }]]
set areas {g22x1 5.0050}
"""


def test_liberty_writer_on_a_small_data_set(tmp_path):
    out = tcl_ok(LIBERTY_DATA + "puts -nonewline [libfile::library $corner g22x1 $data $areas]",
                 tmp_path)
    expected = (CASES / "char_liberty_g22x1.lib").read_text()
    expected = expected.split(" */\n\n", 1)[1]
    assert out + "\n" == expected


@pytest.mark.parametrize("edit,message", [
    ("dict unset data g22x1 arcs {b fall}", "pin b needs a rising and a falling arc"),
    ("dict unset data g22x1 capacitance {a fall}", "key \"a fall\" not known"),
    ("dict set data g22x1 capacitance {a rise} {0.0021 x}", "but got \"x\""),
])
def test_liberty_writer_refuses_missing_and_garbled_data(edit, message, tmp_path):
    stderr = tcl_error(LIBERTY_DATA + edit + "\nlibfile::library $corner g22x1 $data $areas",
                       tmp_path)
    assert message in stderr


# ==============================================================================
# Deck writer
# ==============================================================================

# deck::circuits is replaced so the deck holds exactly the rising arc of a
# and the quiet rise of a of g12x1.
TWO_CIRCUITS = """set corner [setup::corner tt]
proc deck::circuits {cells} {
    return {
        {pin a edge rise side {b 0} before 0 vector_before 00 vector_after 10 output_edge rise id 1 cell g12x1 role arc}
        {pin a edge rise side {b 1} before 1 vector_before 01 vector_after 11 id 2 cell g12x1 role quiet}
    }
}
"""

NETLIST = ".subckt g12x1 a b VGND VNB VPB VPWR O\n.ends\n"


def write_deck(tmp_path, netlist=NETLIST):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    if netlist is not None:
        (extracted / "g12x1.spice").write_text(netlist)
    return (TWO_CIRCUITS
            + f"lassign [deck::write $corner g12x1 {{{extracted}}} MODELS $setup::options] files circuits\n")


def test_deck_writer_over_two_circuits(tmp_path):
    out = tcl_ok(write_deck(tmp_path) + """
foreach name {char.sp quiet.cir leakage.cir} {
    puts "== $name"
    puts -nonewline [dict get $files $name]
}
puts "== names"
puts [tables::expected_names $circuits]""", tmp_path)
    sections = dict(re.findall(r"^== (\S+)\n(.*?)(?=^== |\Z)", out, re.MULTILINE | re.DOTALL))
    main, quiet, leakage = sections["char.sp"], sections["quiet.cir"], sections["leakage.cir"]

    arc_lines = ("* 1: g12x1 arc a rise from 00 with O=0\n"
                 "vdd1 vdd1 0 1.80\n"
                 "vs1_a i1_a_s 0 dc 0.0\n"
                 "vm1 i1_a i1_a_s pulse(0 1.80 1.0n 1p 1p 1u 2u)\n"
                 "vs1_b i1_b 0 dc 0.0\n"
                 "x1 i1_a i1_b 0 0 vdd1 vdd1 o1 g12x1\n"
                 "cl1 o1 0 0.0005\n")
    quiet_lines = ("* 2: g12x1 quiet a rise from 01 with O=1\n"
                   "vdd2 vdd2 0 1.80\n"
                   "vs2_a i2_a_s 0 dc 0.0\n"
                   "vm2 i2_a i2_a_s pulse(0 1.80 1.0n 1p 1p 1u 2u)\n"
                   "vs2_b i2_b 0 dc 1.8\n"
                   "x2 i2_a i2_b 0 0 vdd2 vdd2 o2 g12x1\n"
                   "cl2 o2 0 0.0005\n")
    assert main.count(arc_lines) == 1 and arc_lines not in quiet
    assert quiet.count(quiet_lines) == 1 and quiet_lines not in main
    assert "x1 " not in leakage and "x2 " not in leakage

    # every arc point and every quiet point at the first load
    assert main.count("alter @vm1[pulse]") == 49 and main.count("alter @vm2[pulse]") == 7
    measured = re.findall(r"^meas tran (\S+)", main, re.MULTILINE)
    assert sorted(measured) == sorted(sections["names"].split())


@pytest.mark.parametrize("netlist,message", [
    (None, "no extracted netlist"),
    (".subckt g13x1 a b c VGND VNB VPB VPWR O\n.ends\n", "no .subckt g12x1"),
    (".subckt g12x1 a b c VGND VNB VPB VPWR O\n.ends\n", "port c of the extracted netlist"),
])
def test_deck_writer_refuses_missing_and_garbled_netlist(netlist, message, tmp_path):
    assert message in tcl_error(write_deck(tmp_path, netlist), tmp_path)


# ==============================================================================
# Tie cell
# ==============================================================================

TIE_NETLIST = ".subckt tiehl VGND VNB VPB VPWR HI LO\n.ends\n"


def test_deck_writer_gives_the_tie_a_node_for_each_output(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "tiehl.spice").write_text(TIE_NETLIST)
    out = tcl_ok("set corner [setup::corner tt]\n"
                 f"lassign [deck::write $corner tiehl {{{extracted}}} MODELS $setup::options] files circuits\n"
                 "puts -nonewline [dict get $files leakage.cir]\n"
                 "puts \"== main\"\nputs -nonewline [dict get $files char.sp]", tmp_path)
    leakage, main = out.split("== main\n")
    assert ("x1 0 0 vdd1 vdd1 o1_HI o1_LO tiehl\n"
            "cl1_HI o1_HI 0 0.0005\n"
            ".nodeset v(o1_HI)=1.8\n"
            "cl1_LO o1_LO 0 0.0005\n"
            ".nodeset v(o1_LO)=0.0\n") in leakage
    # no quiet edge, so no quiet transient
    assert "source quiet.cir" not in main
    assert "let l1 = -i(vdd1)" in main


TIE_DATA = ("set corner [setup::corner tt]\n"
            "set data [dict create tiehl [dict create leakage {{ 1 0} 2e-12}]]\n"
            "set areas {tiehl 5.6304}\n")


def test_liberty_writer_gives_the_tie_constant_pins(tmp_path):
    out = tcl_ok(TIE_DATA + "puts -nonewline [libfile::library $corner tiehl $data $areas]", tmp_path)
    cell = out[out.index('cell ("tiehl")'):]
    assert 'cell_footprint : "tie";' in cell
    # 2 pA at 1.8 V
    assert "cell_leakage_power : 0.0036;" in cell
    assert re.search(r'pin \("HI"\) \{\s*direction : "output";\s*function : "1";', cell)
    assert re.search(r'pin \("LO"\) \{\s*direction : "output";\s*function : "0";', cell)
    assert "timing ()" not in cell and "internal_power" not in cell


def test_liberty_writer_refuses_a_tie_of_two_states(tmp_path):
    edit = "dict set data tiehl leakage {{ 1 0} 2e-12 {x 0 1} 3e-12}\n"
    stderr = tcl_error(TIE_DATA + edit + "libfile::library $corner tiehl $data $areas", tmp_path)
    assert "a tie needs exactly one static state, found 2" in stderr
