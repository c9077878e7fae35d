"""Tests of the tracking bench's measurement code (benches/tracking_post.py)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tracking_post  # noqa: E402
from measure import MeasurementError  # noqa: E402

CORE_RATIO_16 = 120 / 157.5
IO_RATIO_16 = 1.625 / 2.80 * CORE_RATIO_16


def core_ratio(code):
    return 120 / (141.5 + code)


def io_ratio(code):
    """Exactly tracking: the I/O trip is always 2.80 / 1.625 of the core's."""
    return 1.625 / 2.80 * core_ratio(code)


def deck_output(io=io_ratio, current=lambda code, rail: 1.9 + 0.01 * code, skip=None,
                extra=""):
    lines = []
    for rail in (1.5, 1.95):
        for code in range(32):
            if (code, rail) == skip:
                continue
            io_value = io(code) if callable(io) else io
            lines.append(f"ratio_point {code} {rail} {core_ratio(code)} {io_value}")
            lines.append(f"current_point {code} {rail} {current(code, rail)}")
    return "\n".join(lines) + "\n" + extra


def test_error_known_answer():
    assert tracking_post.io_trip_error_mv(CORE_RATIO_16, IO_RATIO_16) == pytest.approx(0, abs=1e-9)
    # an I/O ratio 0.1 % low puts the I/O trip 0.1 % (2.8 mV) high
    assert tracking_post.io_trip_error_mv(CORE_RATIO_16, IO_RATIO_16 / 1.001) == pytest.approx(
        2.80, rel=1e-6)


def test_exact_tracking_gives_zero_and_the_largest_current():
    figures = tracking_post.figures(deck_output())
    assert figures["tracking_worst_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["tracking16_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["rail_shift_worst_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["current_max_ua"] == pytest.approx(1.9 + 0.31)


@pytest.mark.parametrize("low, high", [(9, 22), (22, 9)])
def test_worst_keeps_its_sign_in_both_orders(low, high):
    def io(code):
        scale = {low: 1.002, high: 1 / 1.001}.get(code, 1.0)   # -5.6 mV and +2.8 mV
        return io_ratio(code) * scale
    worst = tracking_post.figures(deck_output(io=io))["tracking_worst_mv"]
    assert worst == pytest.approx(2800 * (1 / 1.002 - 1), rel=1e-3)
    assert worst < 0


def test_codes_outside_8_to_24_are_not_judged():
    def io(code):
        return io_ratio(code) * (1.01 if code in (7, 25) else 1.0)
    assert tracking_post.figures(deck_output(io=io))["tracking_worst_mv"] == pytest.approx(0, abs=1e-3)


def test_rail_shift_is_the_high_rail_minus_the_low():
    text = deck_output().replace(f"ratio_point 12 1.95 {core_ratio(12)} {io_ratio(12)}",
                                 f"ratio_point 12 1.95 {core_ratio(12)} {io_ratio(12) / 1.001}")
    figures = tracking_post.figures(text)
    assert figures["rail_shift_worst_mv"] == pytest.approx(2800 * 0.001, rel=1e-3)


def test_missing_point_fails():
    with pytest.raises(MeasurementError, match="missing"):
        tracking_post.figures(deck_output(skip=(16, 1.95)))


def test_repeated_point_fails():
    with pytest.raises(MeasurementError, match="repeated"):
        tracking_post.figures(deck_output(extra=f"ratio_point 3 1.5 {core_ratio(3)} {io_ratio(3)}\n"))


def test_point_off_the_grid_fails():
    with pytest.raises(MeasurementError, match="off the grid"):
        tracking_post.figures(deck_output(extra=f"ratio_point 3 1.8 {core_ratio(3)} {io_ratio(3)}\n"))


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        tracking_post.figures(deck_output(extra="ratio_point 3 1.5 0.7 nan?\n"))


def test_ratio_that_is_no_divider_fails():
    with pytest.raises(MeasurementError, match="no divider"):
        tracking_post.figures(deck_output(io=1.2))


def test_no_current_fails():
    with pytest.raises(MeasurementError, match="no current"):
        tracking_post.figures(deck_output(current=lambda code, rail: 0.0))


def test_main_without_a_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tracking_post.main() == 1
    assert capsys.readouterr().out == ""


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(deck_output())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tracking_post.main() == 0
    out = capsys.readouterr().out
    for name in ("tracking_worst_mv", "tracking16_mv", "rail_shift_worst_mv", "current_max_ua"):
        assert f"{name} = " in out
