import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from model import equations as eq  # noqa: E402

# benches/model.py shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


def case(name):
    return (CASES / name).read_text()


# DIVIDER

def test_ratio_at_code_16():
    # top 37.5 units and four closed switches, bottom 120 units
    top = 37.5 * 9470 + 4 * 300
    assert eq.divider_ratio(16, 9470, 300) == pytest.approx(1136400 / (1136400 + top), rel=1e-12)


def test_ratio_falls_with_code_and_switch_resistance():
    assert eq.divider_ratio(17, 9470, 300) < eq.divider_ratio(16, 9470, 300)
    assert eq.divider_ratio(16, 9470, 600) < eq.divider_ratio(16, 9470, 300)
    assert eq.divider_ratio(31, 9470, 0) == pytest.approx(120 / (120 + 52.5))


@pytest.mark.parametrize("code", [-1, 32])
def test_ratio_rejects_code_outside_range(code):
    with pytest.raises(ValueError):
        eq.divider_ratio(code, 9470, 300)


# I/O DIVIDER

def test_io_ratio_at_code_16():
    # top 87 2/3 units and four closed switches, bottom 69.5 units
    top = (16 + 215 / 3) * 13700 + 4 * 480
    bottom = 69.5 * 13700
    assert eq.io_divider_ratio(16, 13700, 480) == pytest.approx(bottom / (bottom + top), rel=1e-12)
    assert eq.io_divider_ratio(16, 13700, 0) == pytest.approx(0.442206, abs=1e-6)


def test_io_ratio_at_code_31_has_no_closed_switch():
    assert eq.io_divider_ratio(31, 13700, 480) == pytest.approx(417 / 1033, rel=1e-12)
    assert eq.io_divider_ratio(17, 13700, 480) < eq.io_divider_ratio(16, 13700, 480)


@pytest.mark.parametrize("code", [-1, 32])
def test_io_ratio_rejects_code_outside_range(code):
    with pytest.raises(ValueError):
        eq.io_divider_ratio(code, 13700, 480)


def test_io_trip_follows_the_core_trip_by_one_ratio():
    for code in range(eq.CODE_COUNT):
        io_v = eq.falling_trip_v(1.2375, eq.io_divider_ratio(code, 13700, 0), 0.0)
        core_v = eq.falling_trip_v(1.2375, eq.divider_ratio(code, 9470, 0), 0.0)
        assert io_v / core_v == pytest.approx(2.80 / 1.625, rel=5e-4)


# TRIP

def test_falling_trip_from_vref_ratio_and_offset():
    assert eq.falling_trip_v(1.2, 0.75, 0.0) == pytest.approx(1.6)
    # +3 mV of offset at the tap is +4 mV at the rail, never -4 or +2
    assert eq.falling_trip_v(1.2, 0.75, 3.0) == pytest.approx(1.604)


def test_rising_trip_and_hysteresis():
    assert eq.rising_trip_v(1.2, 0.75, 0.0, 22.5) == pytest.approx(1.63)
    assert eq.hysteresis_rail_mv(0.75, 22.5) == pytest.approx(30.0)


def test_falling_trip_rejects_non_divider():
    with pytest.raises(ValueError):
        eq.falling_trip_v(1.2, 0.0, 0.0)


def test_trip_on_flat_curve_equals_plain_trip():
    rails = [1.4, 1.6, 1.8, 2.0]
    assert eq.falling_trip_on_curve_v(1.2, 0.0, rails, [0.75] * 4) == pytest.approx(1.6, abs=1e-6)


def test_trip_on_sloped_curve_is_the_fixed_point():
    # ratio(v) = 0.6 + 0.1 v: v (0.6 + 0.1 v) = 1.2, so v = (-0.6 + sqrt(0.36 + 0.48)) / 0.2
    rails = np.linspace(1.4, 1.95, 56)
    want = (-0.6 + math.sqrt(0.36 + 0.48)) / 0.2
    got = eq.falling_trip_on_curve_v(1.2, 0.0, rails, 0.6 + 0.1 * rails)
    assert got == pytest.approx(want, abs=1e-5)


def test_trip_off_the_curve_fails():
    with pytest.raises(ValueError):
        eq.falling_trip_on_curve_v(1.2, 0.0, [1.4, 1.5], [0.75, 0.75])
    with pytest.raises(ValueError):
        eq.falling_trip_on_curve_v(1.2, 0.0, [1.5, 1.4], [0.75, 0.75])


def test_io_trip_on_flat_curve():
    rails = np.linspace(2.4, 3.3, 181)
    got = eq.io_falling_trip_on_curve_v(1.2375, 0.0, rails, np.full(rails.shape, 0.442206))
    assert got == pytest.approx(2.798474, abs=1e-5)
    # +3 mV of the I/O comparator's offset is +6.78 mV at VDDIO
    shifted = eq.io_falling_trip_on_curve_v(1.2375, 3.0, rails, np.full(rails.shape, 0.442206))
    assert (shifted - got) * 1e3 == pytest.approx(6.784, abs=1e-3)


def test_io_trip_on_sloped_curve_is_the_fixed_point():
    # ratio(v) = 0.40 + 0.015 v: 0.015 v^2 + 0.40 v - 1.2375 = 0
    rails = np.linspace(2.4, 3.3, 181)
    want = (-0.40 + math.sqrt(0.16 + 4 * 0.015 * 1.2375)) / 0.03
    got = eq.io_falling_trip_on_curve_v(1.2375, 0.0, rails, 0.40 + 0.015 * rails)
    assert got == pytest.approx(want, abs=1e-5)


def test_io_trip_off_the_curve_fails():
    rails = [2.4, 2.5]
    with pytest.raises(ValueError):
        eq.io_falling_trip_on_curve_v(1.2375, 0.0, rails, [0.442206, 0.442206])


def test_io_hysteresis_referred_to_vddio():
    # 22.4 mV at the tap through 0.4422 is 50.65 mV at VDDIO, never 9.9
    assert eq.hysteresis_rail_mv(0.442206, 22.4) == pytest.approx(50.655, abs=1e-3)


# TRIM

def test_untrimmed_error_sign():
    assert eq.untrimmed_error_mv(1.6254) == pytest.approx(5.4)
    assert eq.untrimmed_error_mv(1.5854) == pytest.approx(-34.6)


def test_io_untrimmed_error_sign():
    assert eq.io_untrimmed_error_mv(2.8054) == pytest.approx(5.4)
    assert eq.io_untrimmed_error_mv(2.7654) == pytest.approx(-34.6)


def test_io_trimmed_error_at_the_core_code():
    # the core's trips pick code 12, so the I/O trip is 2.74 V; the I/O trips alone would pick 0
    trips = [1.505 + 0.01 * k for k in range(32)]
    io_trips = [2.50 + 0.02 * k for k in range(32)]
    assert eq.io_trimmed_error_mv(trips, io_trips) == pytest.approx(-60.0)
    assert eq.io_trimmed_error_mv([t + 0.006 for t in trips], io_trips) == pytest.approx(-80.0)
    assert eq.io_trimmed_error_mv(trips, [t + 0.1 for t in io_trips]) == pytest.approx(40.0)


def test_io_trimmed_error_rejects_bad_curves():
    trips = [1.505 + 0.01 * k for k in range(32)]
    with pytest.raises(ValueError):
        eq.io_trimmed_error_mv(trips, [2.5 + 0.02 * k for k in range(31)])
    with pytest.raises(ValueError):
        eq.io_trimmed_error_mv(trips[::-1], [2.5 + 0.02 * k for k in range(32)])


def test_trim_code_is_lowest_code_at_or_above_the_rail():
    trips = [1.505 + 0.01 * k for k in range(32)]
    assert eq.trim_code(trips) == (12, False)
    assert eq.trim_code([t + 0.004 for t in trips]) == (12, False)
    assert eq.trim_code([t + 0.006 for t in trips]) == (11, False)


def test_trim_code_pinned_at_both_ends():
    assert eq.trim_code([1.63 + 0.01 * k for k in range(32)]) == (0, True)
    assert eq.trim_code([1.20 + 0.01 * k for k in range(32)]) == (31, True)


def test_trim_code_rejects_bad_curves():
    with pytest.raises(ValueError):
        eq.trim_code([1.5 + 0.01 * k for k in range(31)])
    trips = [1.5 + 0.01 * k for k in range(32)]
    trips[5], trips[6] = trips[6], trips[5]
    with pytest.raises(ValueError):
        eq.trim_code(trips)


# DRIFT

def test_box_drift_known_answer_in_either_order():
    temps = [-40.0, 27.0, 125.0]
    vrefs = [1.2300, 1.2333, 1.2310]
    # 3.3 mV over 165 C at 1.2 V: 16.67 ppm/C
    assert eq.box_drift_ppm_per_c(temps, vrefs, 1.2) == pytest.approx(16.667, abs=1e-3)
    assert eq.box_drift_ppm_per_c(temps[::-1], vrefs[::-1], 1.2) == pytest.approx(16.667, abs=1e-3)


def test_box_drift_needs_a_span():
    with pytest.raises(ValueError):
        eq.box_drift_ppm_per_c([27.0], [1.2], 1.2)
    with pytest.raises(ValueError):
        eq.box_drift_ppm_per_c([27.0, 27.0], [1.2, 1.21], 1.2)


# NOISE

def test_rms_of_flat_density():
    freqs = [1.0, 1001.0, 10001.0]
    assert eq.rms_noise_v(freqs, [1e-6] * 3, 10001.0) == pytest.approx(1e-4)
    assert eq.rms_noise_v(freqs, [1e-6] * 3, 5001.0) == pytest.approx(1e-6 * math.sqrt(5000))


def test_rms_rejects_bad_spectra():
    with pytest.raises(ValueError):
        eq.rms_noise_v([1.0, 10.0], [1e-6, -1e-6], 5.0)
    with pytest.raises(ValueError):
        eq.rms_noise_v([1.0, 10.0], [1e-6, 1e-6], 20.0)
    with pytest.raises(ValueError):
        eq.rms_noise_v([10.0, 1.0], [1e-6, 1e-6], 5.0)


def test_comparator_noise_is_the_rest_of_the_trip_noise():
    # 1.25 mV at the rail through 0.8 is 1 mV at the tap; less 0.6 mV leaves 0.8 mV
    assert eq.comparator_noise_v(1.25e-3, 0.6e-3, 0.8) == pytest.approx(0.8e-3)
    with pytest.raises(ValueError):
        eq.comparator_noise_v(1e-3, 2e-3, 0.8)


def test_flip_probability():
    assert eq.decision_flip_probability(1.0, 1.0) == pytest.approx(0.158655, abs=1e-6)
    assert eq.decision_flip_probability(-1.0, 1.0) == pytest.approx(0.158655, abs=1e-6)
    assert eq.decision_flip_probability(2.0, 1.0) == pytest.approx(0.022750, abs=1e-6)
    with pytest.raises(ValueError):
        eq.decision_flip_probability(1.0, 0.0)


# BENCH PARSERS

def test_vref_curve():
    assert model_bench.vref_curve(case("model_bandgap_ok.txt"), [-40.0, 27.0, 125.0]) == [
        1.23176, 1.23750, 1.23616]


@pytest.mark.parametrize("name", ["model_bandgap_garbled.txt", "model_bandgap_unsettled.txt"])
def test_vref_curve_bad_runs_fail(name):
    with pytest.raises(MeasurementError):
        model_bench.vref_curve(case(name), [-40.0, 27.0, 125.0])


def test_vref_curve_wrong_temperatures_fail():
    with pytest.raises(MeasurementError):
        model_bench.vref_curve(case("model_bandgap_ok.txt"), [-40.0, 25.0, 125.0])
    with pytest.raises(MeasurementError):
        model_bench.vref_curve("", [27.0])


def divider_text(grid, codes=range(32), tag="ratio_point"):
    return "\n".join(f"{tag} {c} {v:.3f} {0.8 - 0.005 * c + 0.01 * (v - 1.4):.6f}"
                     for c in codes for v in grid)


def test_ratio_table_places_each_point():
    grid = [1.40, 1.45, 1.50]
    table = model_bench.ratio_table(divider_text(grid), grid)
    assert table.shape == (32, 3)
    assert table[0, 0] == pytest.approx(0.8)
    assert table[16, 2] == pytest.approx(0.8 - 0.08 + 0.001)


def test_ratio_table_missing_or_off_grid_fails():
    grid = [1.40, 1.45, 1.50]
    with pytest.raises(MeasurementError):
        model_bench.ratio_table(divider_text(grid, range(31)), grid)
    with pytest.raises(MeasurementError):
        model_bench.ratio_table(divider_text([1.40, 1.45, 1.52]), grid)


def test_io_ratio_table_reads_its_own_tag():
    grid = [2.40, 2.45, 2.50]
    table = model_bench.ratio_table(divider_text(grid, tag="io_ratio_point"), grid,
                                    tag="io_ratio_point")
    assert table[16, 2] == pytest.approx(0.8 - 0.08 + 0.011)
    with pytest.raises(MeasurementError):
        model_bench.ratio_table(divider_text(grid), grid, tag="io_ratio_point")


def test_io_ratio_table_missing_or_garbled_fails():
    grid = [2.40, 2.45, 2.50]
    with pytest.raises(MeasurementError):
        model_bench.ratio_table(divider_text(grid, range(31), tag="io_ratio_point"), grid,
                                tag="io_ratio_point")
    garbled = divider_text(grid, tag="io_ratio_point") + "\nio_ratio_point 3 2.45 nan(ind)"
    with pytest.raises(MeasurementError):
        model_bench.ratio_table(garbled, grid, tag="io_ratio_point")


def test_io_grid_spans_the_io_rail():
    grid = model_bench.rail_grid(2.40, 3.30, 0.005)
    assert grid[0] == 2.40 and grid[-1] == 3.30 and len(grid) == 181


# DECISIONS

class ScriptedSession:
    """Stands in for ngspice: records alters and returns set output levels."""

    def __init__(self, levels):
        self.levels = levels
        self.sent = []

    def send(self, commands):
        self.sent.extend(commands)
        return ""

    def run_to(self, t_stop, first=None):
        return t_stop

    def last(self, vector):
        return self.levels[vector]


def test_decisions_read_each_output_in_order():
    session = ScriptedSession({"v(BOD)": 0.02, "v(BOD_IO)": 1.58})
    dec = model_bench.Decisions(session, ("Vrail", "Vvddio"), ("BOD", "BOD_IO"))
    assert dec.good_after((2.3, 3.3), (1.6, 2.8), 1.6) == [True, False]
    session.levels = {"v(BOD)": 1.58, "v(BOD_IO)": 0.02}
    assert dec.good_after((2.3, 3.3), (1.6, 2.8), 1.6) == [False, True]


def test_decisions_keep_a_finished_source_at_its_reset():
    session = ScriptedSession({"v(BOD)": 0.0, "v(BOD_IO)": 0.0})
    dec = model_bench.Decisions(session, ("Vrail", "Vvddio"), ("BOD", "BOD_IO"))
    dec.good_after((2.3, 3.3), (None, 2.8), 2.3)
    assert session.sent == ["alter Vrail dc = 2.300000", "alter Vvddio dc = 3.300000",
                            "alter Vvddio dc = 2.800000"]


def test_decisions_undecided_output_fails():
    session = ScriptedSession({"v(BOD)": 0.0, "v(BOD_IO)": 0.8})
    dec = model_bench.Decisions(session, ("Vtap", "Vtapio"), ("BOD", "BOD_IO"))
    with pytest.raises(MeasurementError):
        dec.good_after((1.49, 1.49), (1.24, 1.24), 1.6)


def test_noise_spectra_and_bandwidth():
    freqs, rail_in, gain, vref_out = model_bench.noise_spectra(case("model_noise_ok.txt"))
    assert list(freqs) == [1e3, 1e4, 1e5, 1e6]
    assert list(gain) == pytest.approx([256, 256, 128, 10])
    assert list(vref_out) == pytest.approx([5e-7] * 4)
    # 256 / sqrt(2) = 181.02 lies 0.586 of the way from 256 to 128, between 10 and 100 kHz
    assert model_bench.bandwidth_hz(freqs, gain) == pytest.approx(62721, rel=1e-3)


def test_noise_cut_short_fails():
    with pytest.raises(MeasurementError):
        model_bench.noise_spectra(case("model_noise_short.txt"))


def test_bandwidth_outside_analysis_fails():
    with pytest.raises(MeasurementError):
        model_bench.bandwidth_hz(np.array([1.0, 10.0]), np.array([256.0, 250.0]))
