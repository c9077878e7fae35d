#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from waves import post, releases, settle_time  # noqa: E402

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


def figures(columns):
    time = columns["time"]
    total_false = 0
    worst_settle = 0.0
    for name, bod_col, rail_col, hold_to, final in CASES:
        for col in (bod_col, rail_col):
            if col not in columns:
                raise MeasurementError(f"no column {col} in the ramp waveforms")
        bod, rail = columns[bod_col], columns[rail_col]
        t_to = hold_to if hold_to is not None else time[-1]
        total_false += releases(time, bod, rail, T_JUDGE_FROM_S, t_to)
        worst_settle = max(worst_settle, settle_time(time, bod, rail, T_RAMP_END_S, final))
    return {"false_releases": total_false, "settle_us": round(worst_settle * 1e6, 3)}


def main():
    return post("ramp", "ramp_wave.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
