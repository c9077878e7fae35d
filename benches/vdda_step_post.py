#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from waves import entries, post, state_at  # noqa: E402

# TIMES OF THE DECK
# The high-rail copy is ready and released before the first step.
T_JUDGE_FROM_S = 0.5e-6
T_STEPS_S = 40e-6
T_END_S = 310e-6
T_VREF_REF_S = 39e-6


def figures(columns):
    for name in ("time", "v(bod_l)", "v(vccd_l)", "v(bod_h)", "v(vccd_h)", "v(xh.vref)"):
        if name not in columns:
            raise MeasurementError(f"no column {name} in the vdda_step waveforms")
    time = columns["time"]
    bod_l, rail_l = columns["v(bod_l)"], columns["v(vccd_l)"]
    bod_h, rail_h = columns["v(bod_h)"], columns["v(vccd_h)"]

    # LOW RAIL, BROWN-OUT THROUGHOUT
    false_releases = entries(time, bod_l, rail_l, T_JUDGE_FROM_S, T_END_S, 0)

    # HIGH RAIL, GOOD THROUGH EVERY STEP
    if state_at(time, bod_h, rail_h, T_STEPS_S) != 0:
        raise MeasurementError("the high-rail copy is not released before the first step")
    false_asserts = entries(time, bod_h, rail_h, T_STEPS_S, T_END_S, 1)

    # VREF EXCURSION
    vref = columns["v(xh.vref)"]
    k_ref = max(i for i, t in enumerate(time) if t <= T_VREF_REF_S)
    during = [v for t, v in zip(time, vref) if t >= T_STEPS_S]
    return {
        "false_releases": false_releases,
        "false_asserts": false_asserts,
        "vref_dip_mv": round((min(during) - vref[k_ref]) * 1e3, 2),
        "vref_peak_mv": round((max(during) - vref[k_ref]) * 1e3, 2),
    }


def main():
    return post("vdda_step", "vdda_step_wave.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
