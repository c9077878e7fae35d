import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["reset_values", "boundary_at_16", "boundary_at_17", "exact_at_9",
         "bod_reset_never_finishes"]


def read_case(name):
    return (CASES / name).read_text()


# SEARCH BENCH OUTPUT

def test_search_known_answer():
    failures, misses, lines = logic.parse_search(read_case("logic_search_ok.txt"), NAMES, {})
    assert failures == 3
    assert misses == []
    assert len(lines) == len(NAMES)


def test_listed_miss_is_counted_apart_in_both_orders():
    text = read_case("logic_search_ok.txt")
    failures, misses, _ = logic.parse_search(text, NAMES, {"boundary_at_17": "reason"})
    assert (failures, misses) == (1, ["boundary_at_17"])
    failures, misses, _ = logic.parse_search(text, NAMES, {"exact_at_9": "reason"})
    assert (failures, misses) == (2, ["exact_at_9"])


def test_listed_miss_that_passes_is_no_miss():
    failures, misses, _ = logic.parse_search(read_case("logic_search_ok.txt"), NAMES,
                                             {"boundary_at_16": "reason"})
    assert (failures, misses) == (3, [])


def test_listed_miss_of_no_case_fails():
    with pytest.raises(LogicError, match="name no case"):
        logic.parse_search(read_case("logic_search_ok.txt"), NAMES, {"boundary_at_40": "x"})


def test_garbled_case_line_fails():
    with pytest.raises(LogicError, match="garbled"):
        logic.parse_search(read_case("logic_search_garbled.txt"), NAMES, {})


def test_bench_cut_short_fails():
    with pytest.raises(LogicError, match="exact_at_9"):
        logic.parse_search(read_case("logic_search_cut.txt"), NAMES, {})
    with pytest.raises(LogicError, match="no end line"):
        logic.parse_search(read_case("logic_search_cut.txt"), NAMES[:3], {})


def test_empty_output_fails():
    with pytest.raises(LogicError):
        logic.parse_search("", NAMES, {})


def test_unknown_or_repeated_case_fails():
    text = read_case("logic_search_ok.txt")
    with pytest.raises(LogicError, match="unknown cases"):
        logic.parse_search(text, NAMES[:-1], {})
    repeated = text.replace("case exact_at_9: 1 failed",
                            "case boundary_at_16: 1 failed")
    with pytest.raises(LogicError, match="twice"):
        logic.parse_search(repeated, NAMES, {})


def test_end_line_disagreeing_fails():
    text = read_case("logic_search_ok.txt").replace("end: 3 failed", "end: 0 failed")
    with pytest.raises(LogicError, match="disagrees"):
        logic.parse_search(text, NAMES, {})


# RESET TEST OUTPUT

def test_reset_known_answer():
    assert logic.parse_reset(read_case("logic_reset_ok.txt")) == 3


def test_reset_garbled_fails():
    with pytest.raises(LogicError, match="garbled"):
        logic.parse_reset(read_case("logic_reset_garbled.txt"))


def test_reset_cut_short_fails():
    with pytest.raises(LogicError, match="trim_en high"):
        logic.parse_reset(read_case("logic_reset_cut.txt"))
    with pytest.raises(LogicError):
        logic.parse_reset("")


def test_reset_without_samples_fails():
    text = read_case("logic_reset_ok.txt").replace("in 817 samples; trim 7", "in 0 samples; trim 7")
    with pytest.raises(LogicError):
        logic.parse_reset(text)


# TRIP TABLES FROM THE MODEL

@pytest.mark.parametrize("code", [1, 16, 30])
def test_boundary_curve_puts_the_rail_midway(code):
    curve = logic.boundary_curve(code)
    below, above = curve[code - 1], curve[code]
    assert below < logic.RAIL_UV <= above
    assert abs((below + above) / 2 - logic.RAIL_UV) <= 1
    assert logic.expected(curve) == (code, 0)


def test_boundary_curve_at_the_ends_is_pinned():
    assert logic.expected(logic.boundary_curve(0)) == (0, 1)
    assert logic.expected(logic.boundary_curve(31)) == (31, 1)


def test_trip_on_the_rail_and_just_off():
    assert logic.trip_at_curve(16, 0)[16] == logic.RAIL_UV
    below = logic.trip_at_curve(16, -1)
    assert below[16] == logic.RAIL_UV - 1
    assert logic.expected(below) == (17, 0)
    assert logic.expected(logic.trip_at_curve(16, 1)) == (16, 0)


def test_case_table_is_whole_and_rising():
    rows = logic.case_table()
    names = [row[0] for row in rows]
    assert len(names) == len(set(names))
    for name, _, _, _, _, curve in rows:
        assert len(curve) == 32
        assert all(b > a for a, b in zip(curve, curve[1:])), name
