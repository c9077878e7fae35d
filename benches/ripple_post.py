#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from waves import entries, first_entry, post  # noqa: E402

# TIMES OF THE DECK
# Both copies are released before the rail starts down, and judging starts there. It ends 1 us
# before the deck does.
T_DOWN_S = 40e-6
T_RAMP_S = 100e-6
T_BOTTOM_S = 10e-6
T_UP_S = T_DOWN_S + T_RAMP_S + T_BOTTOM_S
T_END_S = T_UP_S + T_RAMP_S + 9e-6


def trips(time, bod, rail):
    """Rail at the first brown-out entry on the way down and the first release on the way up."""
    k_fall = first_entry(time, bod, rail, T_DOWN_S, T_UP_S, 1)
    k_rise = first_entry(time, bod, rail, T_UP_S, T_END_S, 0)
    return rail[k_fall], rail[k_rise]


def figures(columns):
    for name in ("time", "v(vccd)", "v(vdda_r)", "v(bod_c)", "v(bod_r)"):
        if name not in columns:
            raise MeasurementError(f"no column {name} in the ripple waveforms")
    time, rail = columns["time"], columns["v(vccd)"]
    fall_clean, rise_clean = trips(time, columns["v(bod_c)"], rail)
    fall_ripple, rise_ripple = trips(time, columns["v(bod_r)"], rail)

    # EDGES BEYOND ONE ASSERTION AND ONE RELEASE
    # A copy already released at T_DOWN_S counts that state as one entry.
    extra = {}
    for copy in ("c", "r"):
        bod = columns[f"v(bod_{copy})"]
        asserted = entries(time, bod, rail, T_DOWN_S, T_END_S, 1)
        released = entries(time, bod, rail, T_DOWN_S, T_END_S, 0)
        extra[copy] = (asserted - 1) + (released - 2)

    # RIPPLE AT THE PINS
    vdda = [v for t, v in zip(time, columns["v(vdda_r)"]) if T_DOWN_S <= t <= T_END_S]
    return {
        "fall_clean_v": round(fall_clean, 5),
        "rise_clean_v": round(rise_clean, 5),
        "fall_shift_mv": round((fall_ripple - fall_clean) * 1e3, 2),
        "rise_shift_mv": round((rise_ripple - rise_clean) * 1e3, 2),
        "hyst_ripple_mv": round((rise_ripple - fall_ripple) * 1e3, 2),
        "extra_edges": extra["r"],
        "extra_edges_clean": extra["c"],
        "ripple_mv": round((max(vdda) - min(vdda)) / 2 * 1e3, 1),
    }


def main():
    return post("ripple", "ripple_wave.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
