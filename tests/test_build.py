# ==============================================================================
# test_build.py   make on a copy of the project with bad input
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = os.environ.get("PDK_ROOT", "/opt/pdk")
GIT = ["git", "-c", "user.name=obthr12 tests", "-c", "user.email=tests@obthr12.invalid"]
# The cases below write a list of seven cells in place of the project's own.
CELL_LINE = 'cells     = ["g22x1", "g33x1", "g12x1", "g13x1", "tap", "fill1", "fill2"]'
CELLS = ["g22x1", "g33x1", "g12x1", "g13x1", "tap", "fill1", "fill2"]


# ------------------------------------------------------------------------------
# Project copy
# ------------------------------------------------------------------------------

# The copy holds the files that git would commit, as they are now, in a
# repository of its own, so that git status shows what a run changed.
@pytest.fixture
def project(tmp_path):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"],
                            cwd=ROOT, capture_output=True, check=True).stdout
    copy = tmp_path / "project"
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    subprocess.run(GIT + ["init", "-q"], cwd=copy, check=True)
    subprocess.run(GIT + ["add", "-A"], cwd=copy, check=True)
    subprocess.run(GIT + ["commit", "-q", "-m", "copy"], cwd=copy, check=True)
    return copy


def make(copy, *targets, env=None):
    environment = dict(os.environ, PDK_ROOT=KIT) if env is None else env
    return subprocess.run(["make", "--no-print-directory", *targets], cwd=copy,
                          capture_output=True, text=True, timeout=600, env=environment,
                          stdin=subprocess.DEVNULL)


def changed(copy):
    status = subprocess.run(["git", "status", "--porcelain"], cwd=copy,
                            capture_output=True, text=True, check=True)
    return status.stdout.splitlines()


def scratch_folders(copy):
    return [str(path) for path in (copy / "build").rglob("*.tmp")] \
        if (copy / "build").exists() else []


# ------------------------------------------------------------------------------
# Layout with a format error
# ------------------------------------------------------------------------------

def test_truncated_layout_fails(project):
    layout = project / "mag/g12x1.mag"
    layout.write_text("".join(layout.read_text().splitlines(keepends=True)[:100]))

    result = make(project, "lef", "gds")
    assert result.returncode != 0
    assert "File g12x1 contained format error" in result.stderr
    assert "no lef written from mag/g12x1.mag" in result.stderr
    assert not (project / "build/lef/g12x1.lef").exists()
    assert not (project / "build/gds/g12x1.gds").exists()
    assert scratch_folders(project) == []

    # a second make and make views fail the same way
    again = make(project, "lef")
    assert again.returncode != 0
    assert "no lef written from mag/g12x1.mag" in again.stderr
    views = make(project, "views")
    assert views.returncode != 0
    assert "no lef written from mag/g12x1.mag" in views.stderr
    assert changed(project) == [" M mag/g12x1.mag"]


# ------------------------------------------------------------------------------
# Kit folder
# ------------------------------------------------------------------------------

def test_missing_kit_fails(project, tmp_path):
    nokit = tmp_path / "nokit"
    env = dict(os.environ, PDK_ROOT=str(nokit))
    for target in ("all", "views", "sizes"):
        result = make(project, target, env=env)
        assert result.returncode != 0
        assert (f"no sky130A kit in PDK_ROOT={nokit}: "
                f"{nokit}/sky130A/libs.tech/magic/sky130A.magicrc is missing") in result.stderr
    assert not (project / "build").exists()
    assert changed(project) == []


def test_unset_kit_takes_the_default(project):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make(project, "sizes", env=env)
    if not Path("/opt/pdk/sky130A").is_dir():
        assert result.returncode != 0
        assert "no sky130A kit in PDK_ROOT=/opt/pdk" in result.stderr
        return
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PDK_ROOT is not set" not in result.stdout + result.stderr
    assert re.search(r"^\d+ sizes, 5 corners side by side", result.stdout, re.MULTILINE)
    assert changed(project) == []


# ------------------------------------------------------------------------------
# Cell list
# ------------------------------------------------------------------------------

def planned_cells(result):
    return re.findall(r"^tclsh tcl/magic/view\.tcl lef mag build/lef \S+ (\S+)$",
                      result.stdout, re.MULTILINE)


def rewrite_cells(project, text):
    config = project / "signoff/obthr12.toml"
    old = config.read_text()
    lines = re.findall(r"^cells +=.*$", old, re.MULTILINE)
    assert len(lines) == 1
    config.write_text(old.replace(lines[0], text))


@pytest.mark.parametrize("text", [
    'cells = [\n    "g22x1", "g33x1",\n    "g12x1", "g13x1",\n    "tap", "fill1", "fill2",\n]',
    CELL_LINE + "   # seven cells",
    "cells = ['g22x1', 'g33x1', 'g12x1', 'g13x1', 'tap', 'fill1', 'fill2']",
    "cells = [  # drawn\n  'g22x1',  # C-element\n  \"g33x1\", 'g12x1', \"g13x1\",\n"
    "  'tap', 'fill1', 'fill2'  # no comma\n]  # end",
], ids=["lines", "comment", "single_quotes", "mixed"])
def test_cell_list_form_read(project, text):
    rewrite_cells(project, text)
    result = make(project, "-n", "lef")
    assert result.returncode == 0, result.stderr
    assert planned_cells(result) == CELLS


@pytest.mark.parametrize("text, reason", [
    ('cells = ["g22x1", "g33x1",\n', "expected ',' or '\\]' in an array, found '='"),
    ('cells = ["g22x1", g33x1]', "'g33x1' in the cells list is not a quoted string"),
    ('cells = ["g22x1", "g33x1]', "string is not closed on its line"),
], ids=["unclosed", "bare_word", "open_string"])
def test_cell_list_garbled_fails(project, text, reason):
    rewrite_cells(project, text)
    result = make(project, "-n", "lef")
    assert result.returncode != 0
    assert re.search(r"config\.tcl: signoff/obthr12\.toml:\d+: " + reason, result.stderr), \
        result.stderr
    assert "cannot read the cells list of signoff/obthr12.toml" in result.stderr
    assert planned_cells(result) == []


# ------------------------------------------------------------------------------
# Missing sources
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("source", ["mag/g12x1.mag", "cdl/g13x1.cdl"])
def test_missing_source_fails(project, source):
    (project / source).unlink()
    result = make(project, "all")
    assert result.returncode != 0
    assert f"missing source of a cell in signoff/obthr12.toml: {source}" in result.stderr
    assert not (project / "build").exists()
    assert changed(project) == [f" D {source}"]


# ------------------------------------------------------------------------------
# Device of a model the kit does not have
# ------------------------------------------------------------------------------

def test_unknown_model_named(project):
    schematic = project / "cdl/g12x1.cdl"
    text = schematic.read_text()
    assert "sky130_fd_pr__nfet_01v8 " in text
    schematic.write_text(text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1))

    result = make(project, "sizes")
    assert result.returncode != 0
    assert re.search(r"^size failed: sky130_fd_pr__nfet_nokit W 0\.42 L 0\.15 "
                     r"at tt, ss, ff, sf, fs, used at cdl/g12x1\.cdl:\d+$",
                     result.stdout, re.MULTILINE), result.stdout
    assert changed(project) == [" M cdl/g12x1.cdl"]


# ------------------------------------------------------------------------------
# Other corners
# ------------------------------------------------------------------------------

def test_corners_run_side_by_side(project):
    result = make(project, "-n", "corners")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^make --no-print-directory -j3 ", result.stdout, re.MULTILINE)
    simulated = re.findall(r"^tclsh tcl/char/characterise\.tcl simulate (\w+) build/char/\1 ",
                           result.stdout, re.MULTILINE)
    assert sorted(simulated) == ["ff", "fs", "sf"]
    libraries = re.findall(r"^ +build/char/\w+ build/lef build/lib/(obthr12__\w+)\.lib ",
                           result.stdout, re.MULTILINE)
    assert sorted(set(libraries)) == ["obthr12__ff_n40C_1v95", "obthr12__fs_025C_1v80",
                                      "obthr12__sf_025C_1v80"]
