# ==============================================================================
# test_sizes.py   size test on good, bad and real CDL
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def run_sizes(rundir, *cdl_files):
    return subprocess.run(
        ["tclsh", "tcl/char/sizes.tcl", str(rundir), *map(str, cdl_files)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def table_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        words = line.split()
        if words and words[0].startswith("sky130_fd_pr__"):
            model, width, length = words[:3]
            rows[(model, width, length)] = words[3:]
    return rows


# ------------------------------------------------------------------------------
# Runs through ngspice
# ------------------------------------------------------------------------------

def test_inverter_passes(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_inverter.cdl")
    assert result.returncode == 0, result.stdout + result.stderr

    # two nfets at 0.42 and 0.420 are one size
    rows = table_rows(result.stdout)
    assert set(rows) == {
        ("sky130_fd_pr__nfet_01v8", "0.42", "0.15"),
        ("sky130_fd_pr__pfet_01v8_hvt", "0.42", "0.15"),
    }
    for verdicts in rows.values():
        assert verdicts == ["ok"] * 5 + ["5/5"]

    for corner in CORNERS:
        log = (tmp_path / "sizes" / corner / "ngspice.log").read_text()
        assert len(re.findall(r"^size_ok ", log, re.MULTILINE)) == 2


# Each corner's deck and run carry its own temperature and supply, because
# a lost .temp line leaves every corner at ngspice's 27 C without an error.
CORNER_CONDITIONS = {
    "tt": ("25", "1.80"),
    "ss": ("100", "1.60"),
    "ff": ("-40", "1.95"),
    "sf": ("25", "1.80"),
    "fs": ("25", "1.80"),
}


def test_deck_carries_corner_conditions(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_inverter.cdl")
    assert result.returncode == 0, result.stdout + result.stderr
    for corner, (temperature, supply) in CORNER_CONDITIONS.items():
        deck = (tmp_path / "sizes" / corner / "sizes.sp").read_text()
        assert re.findall(r"^\.temp (\S+)$", deck, re.MULTILINE) == [temperature]
        assert re.findall(r"^\.lib \S+ (\S+)$", deck, re.MULTILINE) == [corner]
        assert re.findall(r"^vdd vdd 0 (\S+)$", deck, re.MULTILINE) == [supply]
        log = (tmp_path / "sizes" / corner / "ngspice.log").read_text()
        runs = re.findall(r"Doing analysis at TEMP = (\S+)", log)
        assert runs and all(float(value) == float(temperature) for value in runs), runs


def test_nfet_below_smallest_bin_fails(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_nfet_w036.cdl")
    assert result.returncode != 0
    assert ("size failed: sky130_fd_pr__nfet_01v8 W 0.36 L 0.15 at tt, ss, ff, sf, fs"
            in result.stdout)
    assert "could not find a valid modelname" in result.stdout

    rows = table_rows(result.stdout)
    assert rows[("sky130_fd_pr__nfet_01v8", "0.36", "0.15")] == ["FAIL"] * 5 + ["0/5"]
    assert rows[("sky130_fd_pr__pfet_01v8_hvt", "0.42", "0.15")][-1] == "0/5"


def test_long_hvt_keeper_fails_at_ss(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_hvt_l05.cdl")
    assert result.returncode != 0
    assert "size failed: sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.5 at ss," in result.stdout
    assert "Pclm" in result.stdout

    rows = table_rows(result.stdout)
    assert rows[("sky130_fd_pr__pfet_01v8_hvt", "0.42", "0.5")] == \
        ["ok", "FAIL", "ok", "ok", "ok", "4/5"]


def test_project_cdl_passes(tmp_path):
    cdl_files = sorted((ROOT / "cdl").glob("*.cdl"))
    assert cdl_files, "cdl/ holds no CDL file"
    result = run_sizes(tmp_path / "sizes", *(path.relative_to(ROOT) for path in cdl_files))
    assert result.returncode == 0, result.stdout + result.stderr

    rows = table_rows(result.stdout)
    assert len(rows) >= 1
    for verdicts in rows.values():
        assert verdicts[-1] == "5/5"


# ------------------------------------------------------------------------------
# Input errors, stopped before ngspice
# ------------------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_garbled.cdl")
    assert result.returncode != 0
    assert "tests/cases/sizes_garbled.cdl:8: not a device line" in result.stderr
    assert not (tmp_path / "sizes").exists()


def test_missing_width_fails(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_missing_w.cdl")
    assert result.returncode != 0
    assert "tests/cases/sizes_missing_w.cdl:7: missing w=" in result.stderr
    assert not (tmp_path / "sizes").exists()


def test_missing_file_fails(tmp_path):
    result = run_sizes(tmp_path / "sizes", CASES / "sizes_inverter.cdl",
                       CASES / "sizes_absent.cdl")
    assert result.returncode != 0
    assert "tests/cases/sizes_absent.cdl: cannot read CDL file" in result.stderr
    assert not (tmp_path / "sizes").exists()
