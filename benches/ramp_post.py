#!/usr/bin/env python3
"""ramp: figures from the waveforms that benches/ramp.sp writes (ramp_wave.txt in SIGNOFF_DIR).

ramp.false_releases: entries of BOD into 0 that must not happen, summed over the three cases:
  case a (rail 1.8 V) during the VDDA ramp, cases b and c (rail 1.5 V, c with PRESET high from
  power-up) over the whole run.
ramp.settle_us: the latest of the three cases' times from the ramp's end until BOD holds its
  correct state (a: 0, b and c: 1) to the run's end.
Judging starts when the rails have settled. Exits non-zero without printing when a waveform is
missing or the output does not end correct.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from waves import post, releases, settle_time  # noqa: E402

# Times of benches/ramp.sp: the ramp runs from 1 us to 11 us; the rails settle within 0.5 us.
T_RAMP_END_S = 11e-6
T_JUDGE_FROM_S = 0.5e-6

# (case, BOD column, rail column, the end of the window where BOD must stay 1, final state)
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
