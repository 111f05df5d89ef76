# ==============================================================================
# test_loads.py   net loads of the routed block against the load axis
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases"
CELLS = CASES / "loads_cells.lib"
ROUTED = Path("build") / "block" / "cmp4_dr" / "6_final.spef"
LIBERTY = Path("lib") / "obthr12__tt_025C_1v80.lib"

VERBOSE_LINE = re.compile(
    r"^net +(\S+) +([0-9.]+) fF = wire +([0-9.]+) \+ pins +([0-9.]+) \+ outside +([0-9.]+)"
    r" +(inside|OUTSIDE|not judged) +driver (.+)$", re.MULTILINE)


def loads(spef, liberty=CELLS, verbose=False):
    command = ["tclsh", "tcl/block/loads.tcl", *(["-verbose"] if verbose else []),
               str(spef), str(liberty)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def summary(stdout, label):
    lines = [line for line in stdout.splitlines() if line.startswith(label + " ")]
    assert len(lines) == 1, stdout
    return lines[0]


# ------------------------------------------------------------------------------
# Loads of the case block
# ------------------------------------------------------------------------------

# loads_cells.lib is in fF: g22x1 a 0.2, b 0.25; g12x1 a 0.3, b 0.35;
# g33x1 a 0.4, b 0.45, c 0.5. The outside load is g22x1 a, 0.2 fF.
BASE_LOADS = {
    # net  (load,  wire, pins, outside, verdict)
    "i0": (1.400, 0.500, 0.900, 0.000, "not judged"),
    "i1": (1.650, 0.600, 1.050, 0.000, "not judged"),
    "z":  (1.000, 0.800, 0.000, 0.200, "inside"),
    "n0": (1.700, 1.000, 0.700, 0.000, "inside"),
    "n1": (3.250, 3.000, 0.250, 0.000, "inside"),
    "n2": (2.500, 2.500, 0.000, 0.000, "inside"),
}


@pytest.mark.parametrize("case", ["loads_base", "loads_base_reversed", "loads_femtofarad"])
def test_net_loads(case):
    result = loads(CASES / f"{case}.spef", verbose=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = {match[0]: (*map(float, match[1:5]), match[5])
             for match in VERBOSE_LINE.findall(result.stdout)}
    assert found == BASE_LOADS


def test_axes_read():
    result = loads(CASES / "loads_base.spef")
    assert result.returncode == 0, result.stderr
    axes = [line for line in result.stdout.splitlines() if line.startswith("axis ")]
    assert axes == [
        "axis      0.500 to 100.000 fF  g22x1:O",
        "axis      1.000 to 50.000 fF  g12x1:O",
        "axis      2.000 to 80.000 fF  g33x1:O",
    ]


# The smallest net comes first in one file and last in the other, the
# largest third and second.
@pytest.mark.parametrize("case", ["loads_base", "loads_base_reversed"])
def test_extremes_in_both_orders(case):
    result = loads(CASES / f"{case}.spef")
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout, "smallest") == \
        "smallest  1.000 fF  net z, driver u_out (g22x1 pin O), axis 0.500 to 100.000 fF"
    assert summary(result.stdout, "largest") == \
        "largest   3.250 fF  net n1, driver u_or (g12x1 pin O), axis 1.000 to 50.000 fF"
    assert summary(result.stdout, "nets") == \
        "nets      6, 4 with a cell driver, 2 driven by input ports or constants"
    assert summary(result.stdout, "verdict").startswith("verdict   pass,")


def test_input_port_nets_not_judged():
    result = loads(CASES / "loads_port_net_large.spef")
    assert result.returncode == 0, result.stderr
    assert "unjudged  151.000 fF  net i0, driver input port i0, no load axis" in result.stdout
    assert "unjudged  1.650 fF  net i1, driver input port i1, no load axis" in result.stdout
    assert summary(result.stdout, "largest").startswith("largest   3.250 fF  net n1,")


# ------------------------------------------------------------------------------
# Limits of the axis
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, extreme", [
    ("loads_max_inside", "largest   99.999 fF  net n0"),
    ("loads_max_on",     "largest   100.000 fF  net n0"),
    ("loads_min_inside", "smallest  0.501 fF  net z"),
    ("loads_min_on",     "smallest  0.500 fF  net z"),
])
def test_inside_passes(case, extreme):
    result = loads(CASES / f"{case}.spef")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert extreme in result.stdout
    assert summary(result.stdout, "verdict").startswith("verdict   pass,")


@pytest.mark.parametrize("case, net, load, axis, driver", [
    ("loads_max_past",         "n0", "100.001", "0.500 to 100.000", "u_and (g22x1 pin O)"),
    ("loads_min_under",        "z",  "0.499",   "0.500 to 100.000", "u_out (g22x1 pin O)"),
    ("loads_driver_max_past",  "n1", "50.001",  "1.000 to 50.000",  "u_or (g12x1 pin O)"),
    ("loads_driver_min_under", "n1", "0.999",   "1.000 to 50.000",  "u_or (g12x1 pin O)"),
    ("loads_load_first_under", "n2", "1.999",   "2.000 to 80.000",  "u_c3 (g33x1 pin O)"),
])
def test_outside_fails(case, net, load, axis, driver):
    result = loads(CASES / f"{case}.spef")
    assert result.returncode == 1
    assert result.stderr == (f"loads.tcl: net {net} load {load} fF is outside the axis "
                             f"{axis} fF of driver {driver}\n")
    assert summary(result.stdout, "verdict") == \
        "verdict   FAIL, 1 of 4 nets outside their driver's load axis"


# ------------------------------------------------------------------------------
# Inputs that must stop with their reason
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, reason", [
    ("loads_empty",           None, "empty file"),
    ("loads_header_only",     None, "no *D_NET"),
    ("loads_no_total",        96,   "*D_NET *8 has no total capacitance"),
    ("loads_garbled_cap",     87,   "unparsed capacitance line: 1 *4:O 0.000475x"),
    ("loads_unparsed_option", 84,   "unparsed '*L' in: *I *6:a I *L 0.0002 *D g22x1"),
    ("loads_unparsed_header", 19,   "unparsed header line: *GROUND_NETS VGND"),
    ("loads_unit",            16,   "unit 'NF' of *C_UNIT is not known here (FF, PF)"),
    ("loads_pin_cap",         11,   '*DESIGN_FLOW lacks "PIN_CAP NONE", so the totals may hold '
                                    "pin capacitance"),
    ("loads_unknown_cell",    98,   "pin O of cell g44x1 is not in the Liberty: liberty: "
                                    f"{CELLS}:5: library (loads_cells): no cell (g44x1)"),
    ("loads_unknown_pin",     99,   "pin d of cell g22x1 is not in the Liberty: liberty: "
                                    f"{CELLS}:32: cell (g22x1): no pin (d)"),
    ("loads_no_cell",         99,   "u_out:b has no *D cell"),
    ("loads_direction",       99,   "u_out:b is O in the SPEF but pin b of g22x1 is input "
                                    "in the Liberty"),
    ("loads_total_mismatch",  96,   "total 0.0031 of n1 is not the sum 0.003 of its *CAP entries"),
    ("loads_no_driver",       96,   "net n1 has 0 drivers, expected one"),
    ("loads_no_conn",         109,  "net n2 has no *CONN entry"),
    ("loads_bidirectional",   99,   "*6:b is bidirectional, so its net has no single driver"),
    ("loads_two_drivers",     96,   "net n1 has 2 drivers, expected one"),
    ("loads_unmapped_name",   99,   "name *66 is not in the name map"),
    ("loads_no_end",          117,  "*D_NET n2 is not closed by *END"),
    ("loads_no_end_inner",    108,  "*D_NET before the *END of n1"),
    ("loads_net_twice",       109,  "net n1 given twice, first on line 96"),
    ("loads_name_twice",      26,   "name *5 given twice in the name map"),
    ("loads_unknown_port",    71,   "*P q is not in *PORTS"),
    ("loads_port_direction",  71,   "*P z is I here and O in *PORTS"),
    ("loads_no_axis",         109,  "cell g13x1 pin O has no table over total_output_net_capacitance"),
    ("loads_ports_only",      None, "no net has a cell driver, so nothing is judged"),
    ("loads_cap_no_net",      91,   "capacitance to *11:1, which is a node of no net"),
    ("loads_coupling_no_net", 91,   "capacitance to *11:2, which is a node of no net"),
    ("loads_cap_unconnected_pin", 90, "capacitance to *6:c, which is a node of no net"),
])
def test_bad_spef_fails(case, line, reason):
    spef = CASES / f"{case}.spef"
    result = loads(spef)
    assert result.returncode == 1
    where = spef if line is None else f"{spef}:{line}"
    assert result.stderr == f"loads.tcl: {where}: {reason}\n"
    assert "verdict" not in result.stdout


def test_missing_spef_fails():
    result = loads(CASES / "loads_absent.spef")
    assert result.returncode == 1
    assert result.stderr == f"loads.tcl: {CASES / 'loads_absent.spef'}: no such readable file\n"


def test_missing_liberty_fails():
    result = loads(CASES / "loads_base.spef", CASES / "loads_absent.lib")
    assert result.returncode == 1
    assert result.stderr == f"loads.tcl: liberty: {CASES / 'loads_absent.lib'}: no such readable file\n"


def test_arguments_swapped_fail():
    result = loads(CELLS, CASES / "loads_base.spef")
    assert result.returncode == 1
    assert result.stderr == f"loads.tcl: {CELLS}:1: the file does not start with *SPEF\n"


def test_garbled_liberty_fails():
    result = loads(CASES / "loads_base.spef", CASES / "liberty_garbled.lib")
    assert result.returncode == 1
    assert result.stderr.startswith(f"loads.tcl: liberty: {CASES / 'liberty_garbled.lib'}:")


@pytest.mark.parametrize("old, new, reason", [
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, nf);",
     "capacitive_load_unit (1, NF) is not known here"),
    ("capacitive_load_unit (1, ff);", "",
     "no single capacitive_load_unit (VALUE, UNIT)"),
    ("cell (g22x1)", "cell (g22x9)",
     "the outside load, pin a of g22x1: liberty:"),
], ids=["unit", "no_unit", "no_outside_cell"])
def test_liberty_without_figures_fails(tmp_path, old, new, reason):
    text = (ROOT / CELLS).read_text()
    assert text.count(old) == 1
    liberty = tmp_path / "cells.lib"
    liberty.write_text(text.replace(old, new))
    result = loads(CASES / "loads_base.spef", liberty)
    assert result.returncode == 1
    assert reason in result.stderr
    assert "verdict" not in result.stdout


def test_usage():
    result = subprocess.run(["tclsh", "tcl/block/loads.tcl", str(CASES / "loads_base.spef")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr == "usage: tclsh tcl/block/loads.tcl ?-verbose? SPEF LIBERTY\n"


# ------------------------------------------------------------------------------
# Routed comparator
# ------------------------------------------------------------------------------

def spef_net(text, name):
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.MULTILINE))
    key = next(key for key, value in names.items() if value == name)
    block = re.search(rf"^\*D_NET {re.escape(key)} (\S+)\n(.*?)^\*END$", text,
                      re.MULTILINE | re.DOTALL)
    connections = re.findall(r"^\*([PI]) (\S+) ([IO])(?: \*D (\S+))?$", block.group(2), re.MULTILINE)
    return float(block.group(1)), connections


def pin_capacitance(liberty, cell, pin):
    match = re.search(rf'cell \("{cell}"\) \{{.*?pin \("{pin}"\) \{{\s*capacitance : ([0-9.]+);',
                      liberty, re.DOTALL)
    return float(match.group(1))


# A second sum of one net, in Python from the SPEF and Liberty text. In the
# routed comparator's SPEF when this test was written, net eq_1 (driven by
# u_eq_eq_1, read by u_done_veq b and leaving the block at port eq_1) held
#   wire 1.68771 + g12x1 b 1.98319 + outside g22x1 a 2.04503 = 5.71593 fF,
# which loads.tcl printed as 5.716 fF.
def test_routed_comparator():
    assert (ROOT / ROUTED).exists(), f"run make first: no routed comparator SPEF {ROUTED}"
    result = loads(ROUTED, LIBERTY, verbose=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result.stdout, "verdict").startswith("verdict   pass,")

    spef = (ROOT / ROUTED).read_text()
    liberty = (ROOT / LIBERTY).read_text()
    total, connections = spef_net(spef, "eq_1")
    assert sorted(kind + direction for kind, name, direction, cell in connections) == \
        ["II", "IO", "PO"]
    expected = total * 1000 + pin_capacitance(liberty, "g22x1", "a") * 1000
    for kind, name, direction, cell in connections:
        if kind == "I" and direction == "I":
            expected += pin_capacitance(liberty, cell, name.split(":")[1]) * 1000
    nets = {match[0]: match for match in VERBOSE_LINE.findall(result.stdout)}
    assert float(nets["eq_1"][1]) == pytest.approx(expected, abs=0.0011)

    # extremes of the summary against the lines of every net
    judged = {name: float(match[1]) for name, match in nets.items() if match[5] != "not judged"}
    smallest = min(judged, key=judged.get)
    largest = max(judged, key=judged.get)
    assert summary(result.stdout, "smallest").startswith(
        f"smallest  {judged[smallest]:.3f} fF  net {smallest},")
    assert summary(result.stdout, "largest").startswith(
        f"largest   {judged[largest]:.3f} fF  net {largest},")


# The drive-2 cells take the load axis of drive 2, up to 200 fF: bufx2 on
# 200.000 fF is inside it, g22x2 on 200.001 fF just past it.
def test_drive_two_axis():
    result = loads(CASES / "loads_x2_axis.spef", LIBERTY, verbose=True)
    assert result.returncode == 1, result.stdout + result.stderr
    nets = {match[0]: match for match in VERBOSE_LINE.findall(result.stdout)}
    assert float(nets["n0"][1]) == pytest.approx(200.000, abs=0.0005)
    assert nets["n0"][5] == "inside"
    assert float(nets["n1"][1]) == pytest.approx(200.001, abs=0.0005)
    assert nets["n1"][5] == "OUTSIDE"
    axes = [line for line in result.stdout.splitlines() if line.startswith("axis ")]
    assert axes == ["axis      0.500 to 200.000 fF  bufx2:O g22x2:O"]


# The tie's LO has no timing, so its net is reported and not judged.
def test_constant_driver_not_judged():
    result = loads(CASES / "loads_x2_axis.spef", LIBERTY, verbose=True)
    nets = {match[0]: match for match in VERBOSE_LINE.findall(result.stdout)}
    assert nets["lo"][5] == "not judged"
    assert nets["lo"][6] == "u_tie (tiehl pin LO)"
    assert "nets      5, 2 with a cell driver, 3 driven by input ports or constants" in result.stdout
    assert re.search(r"^unjudged  \S+ fF  net lo, driver u_tie \(tiehl pin LO\), no load axis$",
                     result.stdout, re.MULTILINE)
