# ==============================================================================
# test_template.py   row template check and Magic view scripts
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_ENV = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}


def drawn_cells():
    result = subprocess.run(["tclsh", "tcl/config.tcl", "cells", "signoff/obthr12.toml"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60, check=True)
    return result.stdout.split()


def run_template(magdir, lefdir, *cells):
    return subprocess.run(
        ["tclsh", str(ROOT / "tcl/magic/template.tcl"), str(magdir), str(lefdir), *cells],
        capture_output=True, text=True, timeout=60)


def case_copy(tmp_path, mag_edit=None, lef_edit=None):
    for folder in ("mag", "lef"):
        (tmp_path / folder).mkdir()
    mag = (CASES / "template_cell.mag").read_text()
    lef = (CASES / "template_cell.lef").read_text()
    if mag_edit:
        mag = mag_edit(mag)
    if lef_edit:
        lef = lef_edit(lef)
    (tmp_path / "mag/template_cell.mag").write_text(mag)
    (tmp_path / "lef/template_cell.lef").write_text(lef)
    return tmp_path / "mag", tmp_path / "lef"


# ------------------------------------------------------------------------------
# Committed cells
# ------------------------------------------------------------------------------

def test_every_drawn_cell_fits_the_row():
    result = run_template(ROOT / "mag", ROOT / "lef", *drawn_cells())
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == len(drawn_cells())
    assert all("x 4.08 um" in line for line in result.stdout.splitlines())


def test_case_passes_unchanged(tmp_path):
    result = run_template(*case_copy(tmp_path), "template_cell")
    assert result.returncode == 0, result.stderr


# ------------------------------------------------------------------------------
# Abutment box
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("box, message", [
    ("0 0 92 817", "817 units high"),
    ("0 0 92 815", "815 units high"),
    ("0 0 93 816", "not a whole number of sites"),
    ("0 0 0 816", "not a whole number of sites"),
    ("0 1 92 817", "not at the origin"),
])
def test_box_off_template_fails(tmp_path, box, message):
    edit = lambda text: text.replace("FIXED_BBOX 0 0 92 816", "FIXED_BBOX " + box)
    result = run_template(*case_copy(tmp_path, mag_edit=edit), "template_cell")
    assert result.returncode != 0
    assert message in result.stderr


def mag_case(edit, message):
    return pytest.param(edit, None, message, id="mag: " + message)


def lef_case(edit, message):
    return pytest.param(None, edit, message, id="lef: " + message)


@pytest.mark.parametrize("mag_edit, lef_edit, message", [
    mag_case(lambda text: text.replace("string FIXED_BBOX 0 0 92 816\n", ""), "0 FIXED_BBOX lines"),
    mag_case(lambda text: text.replace("FIXED_BBOX 0 0 92 816", "FIXED_BBOX 0 0 92"), "cannot read"),
    mag_case(lambda text: text.replace("FIXED_BBOX 0 0 92 816", "FIXED_BBOX 0 0 9x2 816"), "cannot read"),
    mag_case(lambda text: text.replace("magscale 1 2", "magscale 1 1"), "magscale 1 2"),
    lef_case(lambda text: text.replace("SIZE 0.460 BY 4.080", "SIZE 0.460 BY 4.085"), "LEF SIZE"),
    lef_case(lambda text: text.replace("SIZE 0.460 BY 4.080", "SIZE 0.465 BY 4.080"), "LEF SIZE"),
    lef_case(lambda text: text.replace("SITE obthr12_site", "SITE unithd"), "LEF SITE unithd"),
    lef_case(lambda text: re.sub(r"\n\s*SIZE [^\n]*", "", text), "no SIZE"),
    lef_case(lambda text: text.replace("MACRO template_cell", "MACRO other"), "no MACRO"),
])
def test_garbled_or_off_template_views_fail(tmp_path, mag_edit, lef_edit, message):
    result = run_template(*case_copy(tmp_path, mag_edit, lef_edit), "template_cell")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_files_fail(tmp_path):
    magdir, lefdir = case_copy(tmp_path)
    assert run_template(magdir, lefdir, "nocell").returncode != 0
    (lefdir / "template_cell.lef").unlink()
    result = run_template(magdir, lefdir, "template_cell")
    assert result.returncode != 0
    assert "no LEF" in result.stderr


# ------------------------------------------------------------------------------
# Magic view scripts
# ------------------------------------------------------------------------------

def run_view(view, magdir, outdir, *cells, env=None):
    return subprocess.run(
        ["tclsh", str(ROOT / "tcl/magic/view.tcl"), view, str(magdir), str(outdir),
         str(outdir / f"{view}.log"), *cells],
        capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
        env=env or KIT_ENV)


def leftovers(outdir):
    return [path.name for path in outdir.iterdir() if path.name.endswith(".tmp")]


@pytest.mark.parametrize("view", ["lef", "gds"])
def test_magic_writes_view(tmp_path, view):
    magdir, _ = case_copy(tmp_path)
    result = run_view(view, magdir, tmp_path / "out", "template_cell")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "out" / f"template_cell.{view}").stat().st_size > 0
    assert leftovers(tmp_path / "out") == []


@pytest.mark.parametrize("view", ["lef", "gds"])
def test_magic_refuses_missing_layout(tmp_path, view):
    magdir, _ = case_copy(tmp_path)
    result = run_view(view, magdir, tmp_path / "out", "template_cell", "nocell")
    assert result.returncode != 0
    assert f"no layout: {magdir / 'nocell.mag'}" in result.stderr
    assert not (tmp_path / "out" / f"template_cell.{view}").exists()


@pytest.mark.parametrize("view", ["lef", "gds"])
def test_magic_refuses_missing_kit(tmp_path, view):
    magdir, _ = case_copy(tmp_path)
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    result = run_view(view, magdir, tmp_path / "out", "template_cell", env=env)
    assert result.returncode != 0
    assert f"no sky130A kit in PDK_ROOT={tmp_path / 'nokit'}" in result.stderr
    assert not (tmp_path / "out" / f"template_cell.{view}").exists()


def test_magic_refuses_unset_kit(tmp_path):
    magdir, _ = case_copy(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_view("lef", magdir, tmp_path / "out", "template_cell", env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


# Magic drops a hint of three values without a word, and warns about a
# good one, so the hint check must catch the drop.
@pytest.mark.parametrize("view", ["lef", "gds"])
def test_dropped_mask_hint_fails(tmp_path, view):
    def three_values(text):
        text, count = re.subn(r"^(string MASKHINTS_\S+ \S+ \S+ \S+) \S+$", r"\1",
                              text, count=1, flags=re.MULTILINE)
        assert count == 1
        return text
    magdir, _ = case_copy(tmp_path, mag_edit=three_values)
    result = run_view(view, magdir, tmp_path / "out", "template_cell")
    assert result.returncode != 0
    assert re.search(r"template_cell\.mag: Magic holds '' for MASKHINTS_\S+ of '\S+ \S+ \S+'",
                     result.stderr), result.stderr
    assert f"no {view} written from {magdir / 'template_cell.mag'}" in result.stderr
    assert not (tmp_path / "out" / f"template_cell.{view}").exists()
    assert leftovers(tmp_path / "out") == []
