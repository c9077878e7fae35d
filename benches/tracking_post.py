#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError, point_lines  # noqa: E402

# DESIGN TRIPS
# the core's code-16 trip sits mid-step above 1.62 V, and the I/O trip scales with it
CORE_TRIP_DESIGN_V = 1.625
IO_TRIP_DESIGN_V = 2.80

# CODES AND RAILS OF THE DECK
TRACKING_CODES = range(8, 25)
ALL_CODES = range(32)
CORE_RAILS_V = (1.5, 1.95)
RATIO_SANE = (0.2, 0.9)


def io_trip_error_mv(core_ratio, io_ratio):
    """I/O trip minus its design value, for the reference and offset that put the core's trip
    at its design value at the same code."""
    return (CORE_TRIP_DESIGN_V * core_ratio / io_ratio - IO_TRIP_DESIGN_V) * 1e3


def grid(rows, name):
    """Rows 'code rail value...' on the deck's full grid of codes and rails, each point once."""
    table = {}
    for row in rows:
        code, rail = int(round(row[0])), round(row[1], 3)
        if code != row[0] or code not in ALL_CODES or rail not in CORE_RAILS_V:
            raise MeasurementError(f"{name} point off the grid: code {row[0]}, rail {row[1]}")
        if (code, rail) in table:
            raise MeasurementError(f"{name} point repeated: code {code}, rail {rail}")
        table[(code, rail)] = row[2:]
    missing = [(c, r) for c in ALL_CODES for r in CORE_RAILS_V if (c, r) not in table]
    if missing:
        raise MeasurementError(f"{name} points missing, first code {missing[0][0]} at "
                               f"{missing[0][1]} V")
    return table


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasurementError("no value to judge")
    return max(values, key=abs)


def figures(text):
    ratios = grid(point_lines(text, "ratio_point", 4), "ratio")
    currents = grid(point_lines(text, "current_point", 3), "current")
    errors = {}
    for (code, rail), (core_ratio, io_ratio) in ratios.items():
        for ratio in (core_ratio, io_ratio):
            if not RATIO_SANE[0] < ratio < RATIO_SANE[1]:
                raise MeasurementError(f"ratio {ratio} at code {code}, {rail} V is no divider's")
        errors[(code, rail)] = io_trip_error_mv(core_ratio, io_ratio)
    tracked = [errors[(c, r)] for c in TRACKING_CODES for r in CORE_RAILS_V]
    amps = [value[0] for value in currents.values()]
    if min(amps) <= 0:
        raise MeasurementError("the I/O divider draws no current from VDDIO")
    return {
        "tracking_worst_mv": round(worst(tracked), 3),
        "tracking16_mv": round(worst([errors[(16, r)] for r in CORE_RAILS_V]), 3),
        "rail_shift_worst_mv": round(worst([errors[(c, 1.95)] - errors[(c, 1.5)]
                                            for c in TRACKING_CODES]), 3),
        "current_max_ua": round(max(amps), 4),
    }


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (run_dir / "run.log").read_text()
        result = figures(text)
    except (OSError, MeasurementError) as exc:
        print(f"tracking: not measured: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
