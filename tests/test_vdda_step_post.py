import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vdda_step_post  # noqa: E402
from measure import MeasurementError  # noqa: E402

US = 1e-6
DT = 0.5 * US
T_END = 310 * US


def level(events, t):
    value = events[0][1]
    for te, v in events:
        if t >= te:
            value = v
    return value


def columns(low_events, high_events, vref_dip=0.0):
    n = int(round(T_END / DT)) + 1
    time = [k * DT for k in range(n)]
    return {
        "time": time,
        "v(bod_l)": [1.54 * level(low_events, t) for t in time],
        "v(vccd_l)": [1.54] * n,
        "v(bod_h)": [1.72 * level(high_events, t) for t in time],
        "v(vccd_h)": [1.72] * n,
        "v(xh.vref)": [1.237 - (vref_dip if 100 * US <= t < 101 * US else 0.0) for t in time],
    }


CLEAN_LOW = [(0, 1)]
CLEAN_HIGH = [(0, 1), (20 * US, 0)]


def test_clean_run_counts_nothing():
    result = vdda_step_post.figures(columns(CLEAN_LOW, CLEAN_HIGH))
    assert result["false_releases"] == 0
    assert result["false_asserts"] == 0


def test_one_release_and_two_asserts_known_answer():
    low = [(0, 1), (100 * US, 0), (101 * US, 1)]
    high = [(0, 1), (20 * US, 0), (60 * US, 1), (61 * US, 0), (200 * US, 1), (202 * US, 0)]
    result = vdda_step_post.figures(columns(low, high, vref_dip=0.1))
    assert result["false_releases"] == 1
    assert result["false_asserts"] == 2
    assert result["vref_dip_mv"] == pytest.approx(-100.0, abs=0.5)
    assert result["vref_peak_mv"] == pytest.approx(0.0, abs=0.5)


def test_edges_are_not_swapped():
    # a low rail that releases and stays released is one release, not an assertion
    result = vdda_step_post.figures(columns([(0, 1), (150 * US, 0)], CLEAN_HIGH))
    assert (result["false_releases"], result["false_asserts"]) == (1, 0)


def test_high_rail_never_released_fails():
    with pytest.raises(MeasurementError):
        vdda_step_post.figures(columns(CLEAN_LOW, [(0, 1)]))


def test_missing_column_fails():
    cols = columns(CLEAN_LOW, CLEAN_HIGH)
    del cols["v(bod_h)"]
    with pytest.raises(MeasurementError):
        vdda_step_post.figures(cols)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vdda_step_post.main() == 1
