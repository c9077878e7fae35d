"""Tests of the ramp bench's BOD_IO figure (benches/ramp_post.py) and waves.first_rise."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ramp_post  # noqa: E402
import waves  # noqa: E402
from measure import MeasurementError  # noqa: E402

US = 1e-6
DT = 0.1 * US
T_END = 60 * US


def times():
    return [k * DT for k in range(int(round(T_END / DT)) + 1)]


def level(events, t):
    """Logic level at t of [(time, level), ...], scaled to 1.8 V."""
    value = events[0][1]
    for te, lv in events:
        if t >= te:
            value = lv
    return 1.8 * value


def vddio_ramp(t, t0=30 * US, t1=40 * US, start=0.0, end=3.3):
    if t <= t0:
        return start
    if t >= t1:
        return end
    return start + (end - start) * (t - t0) / (t1 - t0)


def columns(io_a=((0, 1), (18 * US, 0)), io_b=((0, 1), (39 * US, 0)), vddio=vddio_ramp):
    """Good core cases (BOD_A released at 17 us) and the given BOD_IO waves."""
    time = times()
    return {
        "time": time,
        "v(bod_a)": [level([(0, 1), (17 * US, 0)], t) for t in time],
        "v(vccd_a)": [1.8] * len(time),
        "v(bod_b)": [1.5] * len(time),
        "v(vccd_b)": [1.5] * len(time),
        "v(bod_c)": [1.5] * len(time),
        "v(vccd_c)": [1.5] * len(time),
        "v(bod_io_a)": [level(list(io_a), t) for t in time],
        "v(vddio_b)": [vddio(t) for t in time],
        "v(bod_io_b)": [level(list(io_b), t) for t in time],
    }


# FIRST RISE

def test_first_rise_known_answer():
    time = times()
    vddio = [vddio_ramp(t) for t in time]
    # 2.75 / 3.3 of the way from 30 to 40 us
    assert waves.first_rise(time, vddio, 2.75) == pytest.approx(38.3333 * US, abs=1e-9)
    assert waves.first_rise(time, vddio, 1.65) == pytest.approx(35 * US, abs=1e-9)


def test_first_rise_falling_edge_fails():
    time = times()
    falling = [vddio_ramp(t, start=3.3, end=0.0) for t in time]
    with pytest.raises(MeasurementError):
        waves.first_rise(time, falling, 2.75)


def test_first_rise_never_reached_fails():
    time = times()
    low = [vddio_ramp(t, end=2.7) for t in time]
    with pytest.raises(MeasurementError):
        waves.first_rise(time, low, 2.75)


def test_first_rise_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        waves.first_rise([0.0, 1.0, 2.0], [0.0, 3.3], 2.75)


# RAMP FIGURES

def test_good_waves_give_no_false_release():
    assert ramp_post.figures(columns()) == {"false_releases": 0, "settle_us": 6.0,
                                            "io_false_releases": 0}


def test_release_just_below_and_above_the_lowest_trip():
    # VDDIO_B passes 2.75 V at 38.33 us
    early = columns(io_b=((0, 1), (38.2 * US, 0)))
    late = columns(io_b=((0, 1), (38.5 * US, 0)))
    assert ramp_post.figures(early)["io_false_releases"] == 1
    assert ramp_post.figures(late)["io_false_releases"] == 0


def test_false_releases_of_both_cases_in_both_orders():
    glitch_a = ((0, 1), (5 * US, 0), (6 * US, 1), (18 * US, 0))
    early_b = ((0, 1), (36 * US, 0))
    assert ramp_post.figures(columns(io_a=glitch_a))["io_false_releases"] == 1
    assert ramp_post.figures(columns(io_b=early_b))["io_false_releases"] == 1
    both = ramp_post.figures(columns(io_a=glitch_a, io_b=early_b))
    assert both["io_false_releases"] == 2
    assert both["false_releases"] == 0
    assert both["settle_us"] == 6.0


def test_release_of_case_a_after_the_ramp_is_not_false():
    assert ramp_post.figures(columns(io_a=((0, 1), (12 * US, 0))))["io_false_releases"] == 0
    assert ramp_post.figures(columns(io_a=((0, 1), (10 * US, 0))))["io_false_releases"] == 1


def test_no_final_release_fails():
    with pytest.raises(MeasurementError, match="case b"):
        ramp_post.figures(columns(io_b=((0, 1),)))
    with pytest.raises(MeasurementError, match="case a"):
        ramp_post.figures(columns(io_a=((0, 1),)))


def test_vddio_falling_instead_of_rising_fails():
    swapped = columns(vddio=lambda t: vddio_ramp(t, start=3.3, end=0.0))
    with pytest.raises(MeasurementError):
        ramp_post.figures(swapped)


@pytest.mark.parametrize("name", ["v(bod_io_a)", "v(vccd_b)", "v(vddio_b)", "v(bod_io_b)"])
def test_missing_io_column_fails(name):
    cols = columns()
    del cols[name]
    with pytest.raises(MeasurementError, match="no column"):
        ramp_post.figures(cols)


# CASE FILES

def test_case_file_known_answer():
    cols = waves.load_wrdata(CASES / "ramp_ok.txt")
    assert ramp_post.figures(cols) == {"false_releases": 0, "settle_us": 6.0,
                                       "io_false_releases": 0}


def test_case_file_early_release():
    cols = waves.load_wrdata(CASES / "ramp_io_early.txt")
    assert ramp_post.figures(cols) == {"false_releases": 0, "settle_us": 6.0,
                                       "io_false_releases": 1}


def run_post(tmp_path, monkeypatch, case):
    (tmp_path / "ramp_wave.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return ramp_post.main()


def test_post_prints_all_figures(tmp_path, monkeypatch, capsys):
    assert run_post(tmp_path, monkeypatch, "ramp_ok.txt") == 0
    out = capsys.readouterr().out.split("\n")
    assert "false_releases = 0" in out
    assert "settle_us = 6.0" in out
    assert "io_false_releases = 0" in out


@pytest.mark.parametrize("case", ["ramp_no_io.txt", "ramp_garbled.txt"])
def test_post_fails_without_figures(tmp_path, monkeypatch, capsys, case):
    assert run_post(tmp_path, monkeypatch, case) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not measured" in captured.err


def test_post_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp_post.main() == 1
    assert capsys.readouterr().out == ""
