import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402


def test_rows_known_answer():
    rows = crossings_table.read_table(CASES / "crossing_table_ok.md")
    assert [r["Worst"] for r in rows] == ["17.5", "41.2"]
    assert rows[1]["Status"] == "not met on the schematic"
    assert rows[1]["Limit"] == "at least 45"


def test_unmet_row_reaches_the_page():
    rows = crossings_table.read_table(CASES / "crossing_table_ok.md")
    page = crossings_table.rst([("x_fast_hot_3v0", rows)], "abc1234")
    assert "not met on the schematic" in page
    assert "41.2" in page and "x_fast_hot_3v0" in page and "abc1234" in page


def test_short_row_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_table(CASES / "crossing_table_garbled.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_table(tmp_path / "spec" / "table.md")
    assert crossings_table.main([str(tmp_path)]) == 1
