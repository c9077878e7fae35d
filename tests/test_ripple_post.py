import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ripple_post  # noqa: E402
import waves  # noqa: E402
from measure import MeasurementError  # noqa: E402

US = 1e-6
DT = 0.05 * US
R_HI = 1.72
R_LO = 1.57


def rail_at(t):
    if t < ripple_post.T_DOWN_S:
        return R_HI
    if t < ripple_post.T_DOWN_S + ripple_post.T_RAMP_S:
        return R_HI - (R_HI - R_LO) * (t - ripple_post.T_DOWN_S) / ripple_post.T_RAMP_S
    if t < ripple_post.T_UP_S:
        return R_LO
    if t < ripple_post.T_UP_S + ripple_post.T_RAMP_S:
        return R_LO + (R_HI - R_LO) * (t - ripple_post.T_UP_S) / ripple_post.T_RAMP_S
    return R_HI


def bod_wave(time, rail, fall, rise, glitches=()):
    """BOD of a comparator with falling trip `fall` and release `rise`, plus glitches (t0, t1)."""
    out, state = [], 0
    for t, v in zip(time, rail):
        if t >= ripple_post.T_DOWN_S and v < fall:
            state = 1
        if t >= ripple_post.T_UP_S and v > rise:
            state = 0
        level = state
        for t0, t1 in glitches:
            if t0 <= t < t1:
                level = 1 - state
        out.append(level * v)
    return out


def columns(clean, ripple, glitches=()):
    n = int(round(ripple_post.T_END_S / DT)) + 1
    time = [k * DT for k in range(n)]
    rail = [rail_at(t) for t in time]
    return {
        "time": time,
        "v(vccd)": rail,
        "v(vdda_r)": [3.3 + (0.1 if k % 2 else -0.1) for k in range(n)],
        "v(bod_c)": bod_wave(time, rail, *clean),
        "v(bod_r)": bod_wave(time, rail, *ripple, glitches=glitches),
    }


def test_shifts_known_answer():
    result = ripple_post.figures(columns((1.625, 1.655), (1.637, 1.651)))
    assert result["fall_clean_v"] == pytest.approx(1.625, abs=0.0002)
    assert result["rise_clean_v"] == pytest.approx(1.655, abs=0.0002)
    assert result["fall_shift_mv"] == pytest.approx(12.0, abs=0.2)
    assert result["rise_shift_mv"] == pytest.approx(-4.0, abs=0.2)
    assert result["hyst_ripple_mv"] == pytest.approx(14.0, abs=0.3)
    assert result["extra_edges"] == 0
    assert result["extra_edges_clean"] == 0
    assert result["ripple_mv"] == pytest.approx(100.0, abs=0.1)


def test_shift_sign_follows_the_copies():
    # the clean and the rippled copy swapped: every shift changes sign
    result = ripple_post.figures(columns((1.637, 1.651), (1.625, 1.655)))
    assert result["fall_shift_mv"] == pytest.approx(-12.0, abs=0.2)
    assert result["rise_shift_mv"] == pytest.approx(4.0, abs=0.2)


def test_chatter_counts_extra_edges():
    # one release glitch while asserted and one assertion glitch after the release
    glitches = ((110 * US, 110.5 * US), (255 * US, 255.5 * US))
    result = ripple_post.figures(columns((1.625, 1.655), (1.625, 1.655), glitches))
    assert result["extra_edges"] == 4
    assert result["extra_edges_clean"] == 0


def test_no_trip_fails():
    with pytest.raises(MeasurementError):
        ripple_post.figures(columns((1.625, 1.655), (1.50, 1.655)))


def test_missing_column_fails():
    cols = columns((1.625, 1.655), (1.625, 1.655))
    del cols["v(vdda_r)"]
    with pytest.raises(MeasurementError):
        ripple_post.figures(cols)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ripple_post.main() == 1


def test_first_entry_skips_a_state_held_at_the_start():
    time = [k * US for k in range(10)]
    rail = [1.8] * 10
    bod = [1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 0, 0]
    assert waves.first_entry(time, bod, rail, 0, 9 * US, 1) == 4
    assert waves.first_entry(time, bod, rail, 0, 9 * US, 0) == 2
    assert waves.first_entry(time, bod, rail, 5 * US, 9 * US, 0) == 6
    with pytest.raises(MeasurementError):
        waves.first_entry(time, bod, rail, 7 * US, 9 * US, 1)
