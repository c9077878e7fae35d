"""Tests of the command benches' measurement code (benches/measure.py)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOD_LAST = "v(bod)[length(v(bod))-1]"


def read_case(name):
    return (CASES / name).read_text()


# ---- parsing ngspice output -------------------------------------------------------------

def test_parse_value_known_answer():
    text = read_case("ngspice_print_ok.txt")
    assert measure.parse_value(text, BOD_LAST) == pytest.approx(1.618734)
    assert measure.parse_value(text, "v(rdy)[length(v(rdy))-1]") == pytest.approx(2.13e-3)


def test_parse_value_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.parse_value(read_case("ngspice_print_garbled.txt"), BOD_LAST)


def test_parse_value_missing_fails():
    with pytest.raises(MeasurementError):
        measure.parse_value("", BOD_LAST)
    with pytest.raises(MeasurementError):
        measure.parse_value(read_case("ngspice_print_ok.txt"), "v(done)[length(v(done))-1]")


def test_aborted_transient_fails():
    with pytest.raises(MeasurementError, match="Timestep too small"):
        measure.check_output(read_case("ngspice_timestep.txt"))


def test_error_line_fails():
    with pytest.raises(MeasurementError, match="no such device"):
        measure.check_output(read_case("ngspice_error_line.txt"))


def test_clean_output_passes():
    measure.check_output(read_case("ngspice_print_ok.txt"))


# ---- logic levels and codes ----------------------------------------------------------------

@pytest.mark.parametrize("volts, supply, level", [
    (1.60, 1.62, 1), (0.02, 1.62, 0), (1.40, 1.50, 1), (0.30, 1.95, 0)])
def test_logic_level(volts, supply, level):
    assert measure.logic_level(volts, supply) == level


def test_logic_level_undecided_fails():
    with pytest.raises(MeasurementError):
        measure.logic_level(0.81, 1.62)


def test_code_from_bits_lsb_first():
    assert measure.code_from_bits([1, 0, 0, 0, 1]) == 17
    assert measure.code_from_bits([0, 0, 0, 0, 1]) == 16
    assert measure.code_from_bits([1, 1, 1, 1, 0]) == 15


def test_code_from_bits_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.code_from_bits([1, 0, 2, 0, 0])


# ---- bisection -------------------------------------------------------------------------------

def decider(threshold):
    calls = []

    def is_above(level):
        calls.append(level)
        return level > threshold
    return is_above, calls


@pytest.mark.parametrize("threshold", [1.6237, 1.5012, 1.9031])
def test_find_threshold_known_answer(threshold):
    is_above, calls = decider(threshold)
    found = measure.find_threshold(is_above, 1.45, 1.95, 0.4e-3)
    assert found == pytest.approx(threshold, abs=0.25e-3)
    assert len(calls) <= 2 + 11  # bracket plus a fixed number of steps


def test_find_threshold_swapped_sense_fails():
    # A decision read with the wrong sense (tripped taken as good) cannot bracket.
    with pytest.raises(MeasurementError):
        measure.find_threshold(lambda level: level < 1.62, 1.45, 1.95, 0.4e-3)


def test_find_threshold_outside_range_fails():
    with pytest.raises(MeasurementError, match="below the range"):
        measure.find_threshold(lambda level: level > 1.40, 1.45, 1.95, 1e-3)
    with pytest.raises(MeasurementError, match="above the range"):
        measure.find_threshold(lambda level: level > 2.00, 1.45, 1.95, 1e-3)


def test_hysteresis_sign_and_scale():
    assert measure.hysteresis_mv(1.620, 1.649) == pytest.approx(29.0)
    assert measure.hysteresis_mv(1.649, 1.620) == pytest.approx(-29.0)


# ---- functional checks -----------------------------------------------------------------------

def test_count_errors():
    checks = [measure.Check("a", 0, 0), measure.Check("b", 1, 0), measure.Check("c", 1, 1)]
    assert measure.count_errors(checks) == 1
    assert measure.count_errors(list(reversed(checks))) == 1


def test_count_errors_empty_fails():
    with pytest.raises(MeasurementError):
        measure.count_errors([])


# ---- the session -------------------------------------------------------------------------------

def test_session_ends_early_fails(tmp_path):
    session = measure.NgspiceSession(argv=(sys.executable, "-c", "print('bye')"), cwd=tmp_path)
    with pytest.raises(MeasurementError):
        session.send(["print v(bod)"])
    session.close()


def test_parse_value_ignores_case_of_node_names():
    # ngspice prints node names in lower case whatever case the command used
    text = read_case("ngspice_print_ok.txt")
    assert measure.parse_value(text, "v(BOD)[length(v(BOD))-1]") == pytest.approx(1.618734)


def test_stop_reached_known_answer():
    measure.check_reached(100e-6, 100e-6)
    measure.check_reached(100.05e-6, 100e-6)


def test_stop_short_fails():
    with pytest.raises(MeasurementError):
        measure.check_reached(99e-6, 100e-6)


def test_stop_overrun_fails():
    # the transient that ran on to its 2 ms end past a stop at 292 us
    with pytest.raises(MeasurementError):
        measure.check_reached(2e-3, 292e-6)
