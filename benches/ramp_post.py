#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from waves import first_rise, post, releases, settle_time, state_at  # noqa: E402

# TIMES OF THE DECK
# The rails settle within 0.5 us, and judging starts there.
T_RAMP_END_S = 11e-6
T_JUDGE_FROM_S = 0.5e-6

# CASES
# (case, BOD column, rail column, end of the window where BOD must stay 1, final state)
CASES = (
    ("a", "v(bod_a)", "v(vccd_a)", T_RAMP_END_S, 0),
    ("b", "v(bod_b)", "v(vccd_b)", None, 1),
    ("c", "v(bod_c)", "v(vccd_c)", None, 1),
)

# I/O CASES
# (case, BOD_IO column, rail column, VDDIO column or None for VDDIO up from t = 0)
# Case a holds BOD_IO through the VDDA ramp. Case b holds it until its VDDIO rises through the
# lowest I/O trip that the rows allow. Both must end released.
IO_TRIP_MIN_V = 2.75
IO_CASES = (
    ("a", "v(bod_io_a)", "v(vccd_a)", None),
    ("b", "v(bod_io_b)", "v(vccd_b)", "v(vddio_b)"),
)


def need(columns, *names):
    for name in names:
        if name not in columns:
            raise MeasurementError(f"no column {name} in the ramp waveforms")


def io_false_releases(columns):
    time = columns["time"]
    total = 0
    for name, bod_col, rail_col, io_col in IO_CASES:
        need(columns, bod_col, rail_col)
        bod, rail = columns[bod_col], columns[rail_col]
        if io_col is None:
            t_to = T_RAMP_END_S
        else:
            need(columns, io_col)
            t_to = first_rise(time, columns[io_col], IO_TRIP_MIN_V)
        total += releases(time, bod, rail, T_JUDGE_FROM_S, t_to)
        if state_at(time, bod, rail, time[-1]) != 0:
            raise MeasurementError(f"case {name}: BOD_IO not released at the end")
    return total


def figures(columns):
    time = columns["time"]
    total_false = 0
    worst_settle = 0.0
    for name, bod_col, rail_col, hold_to, final in CASES:
        need(columns, bod_col, rail_col)
        bod, rail = columns[bod_col], columns[rail_col]
        t_to = hold_to if hold_to is not None else time[-1]
        total_false += releases(time, bod, rail, T_JUDGE_FROM_S, t_to)
        worst_settle = max(worst_settle, settle_time(time, bod, rail, T_RAMP_END_S, final))
    return {"false_releases": total_false, "settle_us": round(worst_settle * 1e6, 3),
            "io_false_releases": io_false_releases(columns)}


def main():
    return post("ramp", "ramp_wave.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
