"""Tests of the waveform measurements (benches/waves.py) and the ramp figures."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ramp_post  # noqa: E402
import waves  # noqa: E402
from measure import MeasurementError  # noqa: E402

US = 1e-6


def step_wave(t_points, events, rail=1.8, t_end=60 * US, dt=0.1 * US):
    """Times and a BOD waveform that takes the levels of `events` [(time, level), ...]."""
    time, bod = [], []
    n = int(round(t_end / dt)) + 1
    for k in range(n):
        t = k * dt
        level = events[0][1]
        for te, lv in events:
            if t >= te:
                level = lv
        time.append(t)
        bod.append(level * rail)
    return time, bod, [rail] * n


def test_release_time_known_answer():
    time, bod, rail = step_wave(None, [(0, 1), (16 * US, 0)])
    assert waves.settle_time(time, bod, rail, 11 * US, 0) == pytest.approx(5 * US, abs=0.11 * US)
    assert waves.releases(time, bod, rail, 0.5 * US, 11 * US) == 0
    assert waves.releases(time, bod, rail, 0.5 * US, 60 * US) == 1


def test_false_release_counted_with_its_edge():
    # a glitch low at 5-6 us and a release at 16 us: one release inside the ramp, two in all
    time, bod, rail = step_wave(None, [(0, 1), (5 * US, 0), (6 * US, 1), (16 * US, 0)])
    assert waves.releases(time, bod, rail, 0.5 * US, 11 * US) == 1
    assert waves.releases(time, bod, rail, 0.5 * US, 60 * US) == 2
    # the inverted waveform starts released (one) and falls again after the glitch (two)
    inverted = [1.8 - v for v in bod]
    assert waves.releases(time, inverted, rail, 0.5 * US, 11 * US) == 2


def test_settle_not_reached_fails():
    time, bod, rail = step_wave(None, [(0, 1)])
    with pytest.raises(MeasurementError):
        waves.settle_time(time, bod, rail, 11 * US, 0)


def columns_for(settle_a_us, settle_b_us):
    ta, bod_a, rail_a = step_wave(None, [(0, 1), ((11 + settle_a_us) * US, 0)])
    # case b: a late correct state means a glitch low after the ramp, then high again
    events_b = [(0, 1)] if settle_b_us == 0 else [(0, 1), (12 * US, 0), ((11 + settle_b_us) * US, 1)]
    _, bod_b, rail_b = step_wave(None, events_b, rail=1.5)
    _, bod_c, rail_c = step_wave(None, [(0, 1)], rail=1.5)
    # BOD_IO of cases a and b released in time, VDDIO_B from 30 to 40 us
    _, bod_io_a, _ = step_wave(None, [(0, 1), (18 * US, 0)])
    _, bod_io_b, _ = step_wave(None, [(0, 1), (39 * US, 0)], rail=1.5)
    vddio_b = [min(3.3, max(0.0, 3.3 * (t - 30 * US) / (10 * US))) for t in ta]
    return {"time": ta, "v(bod_a)": bod_a, "v(vccd_a)": rail_a, "v(bod_b)": bod_b,
            "v(vccd_b)": rail_b, "v(bod_c)": bod_c, "v(vccd_c)": rail_c,
            "v(bod_io_a)": bod_io_a, "v(vddio_b)": vddio_b, "v(bod_io_b)": bod_io_b}


def test_ramp_figures_worst_in_both_orders():
    first = ramp_post.figures(columns_for(6, 9))
    second = ramp_post.figures(columns_for(9, 3))
    assert first["settle_us"] == pytest.approx(9, abs=0.11)
    assert second["settle_us"] == pytest.approx(9, abs=0.11)
    assert first["false_releases"] == 1   # case b's glitch low
    assert ramp_post.figures(columns_for(6, 0)) == {"false_releases": 0, "settle_us": 6.0,
                                                    "io_false_releases": 0}


def test_load_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(BOD_A)\n 0.0 1.8\n 1e-6 0.0\n")
    cols = waves.load_wrdata(path)
    assert cols["v(bod_a)"] == [1.8, 0.0]
    assert cols["time"] == [0.0, 1e-6]


@pytest.mark.parametrize("text", ["", " time v(bod_a)\n 0.0\n", " time v(bod_a)\n 0.0 x\n",
                                  " v(bod_a) time\n 0.0 1.8\n", " time v(bod_a)\n"])
def test_load_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        waves.load_wrdata(path)


def test_load_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        waves.load_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails():
    cols = columns_for(6, 0)
    del cols["v(bod_c)"]
    with pytest.raises(MeasurementError):
        ramp_post.figures(cols)
