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


def joint_decider(thresholds):
    calls = []

    def decide(levels):
        calls.append(list(levels))
        return [level is not None and level > t for level, t in zip(levels, thresholds)]
    return decide, calls


@pytest.mark.parametrize("core, io", [(1.6237, 2.8012), (1.5912, 2.7431), (1.6493, 2.8965)])
def test_find_thresholds_same_as_each_alone(core, io):
    decide, calls = joint_decider([core, io])
    found = measure.find_thresholds(decide, [(1.575, 1.70), (2.70, 2.90)], 0.4e-3)
    assert found[0] == pytest.approx(measure.find_threshold(lambda v: v > core, 1.575, 1.70,
                                                            0.4e-3), abs=1e-12)
    assert found[1] == pytest.approx(measure.find_threshold(lambda v: v > io, 2.70, 2.90,
                                                            0.4e-3), abs=1e-12)
    assert found == pytest.approx([core, io], abs=0.2e-3)
    assert len(calls) == 2 + 9  # both ends, then 9 steps for either span


def test_find_thresholds_finished_search_sits_out():
    # 0.1 V takes 8 steps to 0.4 mV and 0.2 V takes 9: the ninth decision sets one level only
    decide, calls = joint_decider([1.6401, 2.8123])
    measure.find_thresholds(decide, [(1.60, 1.70), (2.70, 2.90)], 0.4e-3)
    assert calls[-1][0] is None and calls[-1][1] is not None
    assert all(level is not None for level in calls[-2])


def test_find_thresholds_swapped_outputs_fail():
    # outputs read in the wrong order: the core's threshold lies far below the I/O range
    decide, _ = joint_decider([2.8012, 1.6237])
    with pytest.raises(MeasurementError, match="threshold 1 below the range"):
        measure.find_thresholds(decide, [(1.575, 1.70), (2.70, 2.90)], 0.4e-3)


def test_find_thresholds_outside_range_names_the_search():
    decide, _ = joint_decider([1.62, 2.65])
    with pytest.raises(MeasurementError, match="threshold 1 below the range"):
        measure.find_thresholds(decide, [(1.575, 1.70), (2.70, 2.90)], 0.4e-3)


def test_find_thresholds_short_answer_fails():
    with pytest.raises(MeasurementError, match="1 decisions read for 2"):
        measure.find_thresholds(lambda levels: [True], [(1.5, 1.7), (2.7, 2.9)], 1e-3)


@pytest.mark.parametrize("core, io", [(1.6237, 2.8012), (1.5912, 2.7431), (1.6493, 2.8965)])
def test_find_thresholds_without_ends_same_result_two_fewer_decisions(core, io):
    ranges, res = [(1.575, 1.70), (2.70, 2.90)], 0.4e-3
    with_ends, calls_with = joint_decider([core, io])
    without, calls_without = joint_decider([core, io])
    assert (measure.find_thresholds(without, ranges, res, check_ends=False)
            == measure.find_thresholds(with_ends, ranges, res))
    assert len(calls_without) == len(calls_with) - 2


@pytest.mark.parametrize("thresholds, match", [
    ([1.5749, 2.8012], "threshold 0 below the range"),
    ([1.6237, 2.9001], "threshold 1 above the range"),
    ([1.5752, 2.8012], "threshold 0 below the range"),    # within one resolution of the end
    ([1.6237, 2.6999], "threshold 1 below the range"),
])
def test_find_thresholds_without_ends_outside_fails(thresholds, match):
    decide, _ = joint_decider(thresholds)
    with pytest.raises(MeasurementError, match=match):
        measure.find_thresholds(decide, [(1.575, 1.70), (2.70, 2.90)], 0.4e-3, check_ends=False)


def test_find_thresholds_without_ends_swapped_sense_fails():
    def decide(levels):
        return [level is not None and level < 1.62 for level in levels]
    with pytest.raises(MeasurementError, match="range"):
        measure.find_thresholds(decide, [(1.575, 1.70)], 0.4e-3, check_ends=False)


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
