# ==============================================================================
# test_config.py   cell list read from sign-off configurations
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases"


def read_cells(path):
    return subprocess.run(
        ["tclsh", "tcl/config.tcl", "cells", str(path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Forms that must be read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, cells", [
    ("config_forms.toml",  ["g22x1", "g33x1", "tap"]),
    ("config_dotted.toml", ["g12x1", "g13x1"]),
    ("config_inline.toml", ["fill1", "fill2"]),
])
def test_form_read(case, cells):
    result = read_cells(CASES / case)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == cells
    assert result.stderr == ""


def test_project_configurations_read():
    expected = {
        "obthr12.toml": ["g22x1", "g33x1", "g12x1", "g13x1", "g22x2", "g23x1", "g24w2x1",
                         "invx1", "bufx2", "tiehl", "tap", "fill1", "fill2"],
        "keeper.toml":  ["g22x1", "g33x1", "g22x2", "g23x1", "g24w2x1", "tap"],
    }
    for name, cells in expected.items():
        result = read_cells(Path("signoff") / name)
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == cells


# ------------------------------------------------------------------------------
# Forms that must stop with their reason
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("config_bare_name.toml",       ":2: 'g33x1' in the cells list is not a quoted string"),
    ("config_unclosed.toml",        ":4: expected ',' or ']' in an array, found end of file"),
    ("config_no_cells.toml",        ": no cells list in [library]"),
    ("config_twice.toml",           ":5: cells of [library] given twice"),
    ("config_not_array.toml",       ":2: cells of [library] is not an array"),
    ("config_empty.toml",           ":2: the cells list is empty"),
    ("config_repeated_cell.toml",   ":2: cell g22x1 is listed twice"),
    ("config_number.toml",          ":2: '3' in the cells list is not a quoted string"),
    ("config_trailing_word.toml",   ":2: expected end of line, found 'g33x1'"),
    ("config_unclosed_string.toml", ":2: string is not closed on its line"),
    ("config_header.toml",          ":1: expected ']' closing a table header, found end of line"),
    ("config_quoted_name.toml",     ":2: ''g22x1'' in the cells list is not a cell name"),
])
def test_bad_form_fails(case, message):
    result = read_cells(CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == f"config.tcl: {CASES / case}{message}"


def test_missing_file_fails():
    result = read_cells(CASES / "config_absent.toml")
    assert result.returncode == 1
    assert "config_absent.toml: cannot read the configuration" in result.stderr


def test_usage():
    result = subprocess.run(["tclsh", "tcl/config.tcl", "layouts", "signoff/obthr12.toml"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "usage:" in result.stderr
