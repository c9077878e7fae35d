#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.equations import CODE_COUNT, RAIL_TRIM_V, trim_code  # noqa: E402
from model.typical import typical_trips_v  # noqa: E402

RTL = ROOT / "rtl" / "trim_ctrl.sv"
SEARCH_TB = ROOT / "tb" / "trim_ctrl_tb.sv"
RESET_TB = ROOT / "tb" / "trim_ctrl_reset_tb.sv"
DEFAULT_WORK = ROOT / "build" / "logic-work"

# TRIP TABLES
UV_PER_V = 1_000_000
RAIL_UV = round(RAIL_TRIM_V * UV_PER_V)
JUST_OFF_UV = 1
NOISY_OFF_UV = 200
PINNED_LOW_ABOVE_V = 0.030
PINNED_HIGH_BELOW_V = 0.040
SHIFT_START_MV = (0.0, 10.0)
SHIFT_TOLERANCE_V = 1e-10
SHIFT_STEPS_MAX = 30

# CASE SETTINGS
BOUNDARY_CODES = (0, 1, 2, 15, 16, 17, 29, 30, 31)
EXACT_CODES = (0, 9, 16, 31)
NOISY_RUNS = 6
FLIP_TRIALS = 7              # every trial of a search: five bits and two checks
FLIP_BOUNDARY = 21
RDY_BOUNDARY = 12
RDY_LATE_CYCLES = 40
RDY_LOST_IN_PRESET_CYCLES = 40     # third trial's PRESET
RDY_LOST_IN_WINDOW_CYCLES = 50     # third trial's decision window
TRIM_EN_LOW_CYCLES = 30
TRIM_EN_FALL_CYCLES = 3      # into a PRESET pulse
CODE_IN_CHANGED = 25
RESET_MID_BOUNDARY = 5
RESET_MID_CYCLES = 30
BOD_RESET_BOUNDARY = 21
BOD_RESET_CYCLES = 2000      # fifteen searches' worth

# Cases that fail today, with the reason: printed and counted apart from logic.failures.
LISTED_MISSES = {}

CASE_LINE = re.compile(r"case (\w+): (\d+) failed(?:; .*)?")
SEARCH_END = re.compile(r"end: (\d+) failed checks in (\d+) cases")
RESET_LINE = re.compile(r"reset trim_en (low|high): (\d+) unknown in (\d+) samples(?:; .*)?")
RESET_END = re.compile(r"end: (\d+) unknown in (\d+) samples")
BUILT_IN_CASES = ("reset_values",)


class LogicError(Exception):
    pass


# CURVES FROM THE MODEL

def shift_for(residual_v):
    """Comparator shift (mV) at which residual_v(trips) is zero, by secant steps."""
    s0, s1 = SHIFT_START_MV
    r0, r1 = residual_v(typical_trips_v(s0)), residual_v(typical_trips_v(s1))
    for _ in range(SHIFT_STEPS_MAX):
        if abs(r1) < SHIFT_TOLERANCE_V:
            return s1
        if r1 == r0:
            break
        s0, s1, r0 = s1, s1 - r1 * (s1 - s0) / (r1 - r0), r1
        r1 = residual_v(typical_trips_v(s1))
    raise LogicError("no comparator shift places the model's curve where the case needs it")


def curve_uv(residual_v):
    return [round(v * UV_PER_V) for v in typical_trips_v(shift_for(residual_v))]


def boundary_curve(code):
    """Rail midway between the trips of code - 1 and code (one step below for code 0)."""
    def residual(t):
        below = t[code - 1] if code > 0 else 2 * t[0] - t[1]
        return (below + t[code]) / 2 - RAIL_TRIM_V
    return curve_uv(residual)


def trip_at_curve(code, offset_uv):
    """Trip of one code offset_uv from the rail, exactly on the microvolt grid."""
    target_uv = RAIL_UV + offset_uv
    curve = curve_uv(lambda t: t[code] - target_uv / UV_PER_V)
    if curve[code] != target_uv:
        raise LogicError(f"code {code}: trip {curve[code]} uV, wanted {target_uv} uV")
    return curve


def expected(curve):
    code, pinned = trim_code([uv / UV_PER_V for uv in curve])
    return code, int(pinned)


def case_table():
    """(name, kind, argument, expected code, expected err, trips in uV) for each case."""
    def row(name, kind, arg, curve, wanted=None):
        code, err = expected(curve)
        if wanted is not None and code not in wanted:
            raise LogicError(f"{name}: the model's curve gives code {code}, the case needs "
                             f"{' or '.join(map(str, wanted))}")
        return (name, kind, arg, code, err, curve)

    rows = [row("trim_en_low", "trim_en_low", TRIM_EN_LOW_CYCLES, boundary_curve(RDY_BOUNDARY))]
    for k in BOUNDARY_CODES:
        rows.append(row(f"boundary_at_{k}", "search", 0, boundary_curve(k), {k}))
    for k in EXACT_CODES:
        rows.append(row(f"exact_at_{k}", "search", 0, trip_at_curve(k, 0), {k}))
    rows.append(row("just_below_at_16", "search", 0, trip_at_curve(16, -JUST_OFF_UV), {17}))
    rows.append(row("just_above_at_16", "search", 0, trip_at_curve(16, JUST_OFF_UV), {16}))
    rows.append(row("just_above_at_23", "search", 0, trip_at_curve(23, JUST_OFF_UV), {23}))
    rows.append(row("pinned_low", "search", 0,
                    curve_uv(lambda t: t[0] - RAIL_TRIM_V - PINNED_LOW_ABOVE_V), {0}))
    rows.append(row("pinned_high", "search", 0,
                    curve_uv(lambda t: t[-1] - RAIL_TRIM_V + PINNED_HIGH_BELOW_V), {31}))

    for code, offset_uv, side in ((16, -NOISY_OFF_UV, "below"), (23, NOISY_OFF_UV, "above")):
        curve = trip_at_curve(code, offset_uv)
        for n in range(NOISY_RUNS):
            rows.append(row(f"noisy_{side}_{code}_run{n}", "noisy", code, curve,
                            {code, code + 1}))
    for trial in range(1, FLIP_TRIALS + 1):
        rows.append(row(f"flip_trial_{trial}", "flip", trial, boundary_curve(FLIP_BOUNDARY),
                        {FLIP_BOUNDARY}))

    rows.append(row("rdy_late", "rdy_late", RDY_LATE_CYCLES, boundary_curve(RDY_BOUNDARY)))
    rows.append(row("rdy_lost_in_preset", "rdy_lost", RDY_LOST_IN_PRESET_CYCLES,
                    boundary_curve(RDY_BOUNDARY)))
    rows.append(row("rdy_lost_in_window", "rdy_lost", RDY_LOST_IN_WINDOW_CYCLES,
                    boundary_curve(RDY_BOUNDARY)))
    rows.append(row("trim_en_falls_mid_search", "trim_en_falls", TRIM_EN_FALL_CYCLES,
                    boundary_curve(RDY_BOUNDARY)))
    rows.append(row("code_in_path", "code_in_path", CODE_IN_CHANGED,
                    boundary_curve(RDY_BOUNDARY)))
    rows.append(row("reset_mid_search", "reset_mid_search", RESET_MID_CYCLES,
                    boundary_curve(RESET_MID_BOUNDARY)))
    rows.append(row("bod_reset_never_finishes", "bod_reset", BOD_RESET_CYCLES,
                    boundary_curve(BOD_RESET_BOUNDARY)))
    return rows


def write_table(rows, path):
    lines = [f"cases {len(rows)} rail_uv {RAIL_UV}"]
    for name, kind, arg, code, err, curve in rows:
        if len(curve) != CODE_COUNT:
            raise LogicError(f"{name}: {len(curve)} trips")
        lines.append(f"{name} {kind} {arg} {code} {err} " + " ".join(map(str, curve)))
    path.write_text("\n".join(lines) + "\n")


# PARSING THE SIMULATOR'S OUTPUT

def parse_search(text, names, listed=None):
    """Failed checks outside the listed misses, the listed cases that failed, and the case lines.
    Every named case must print exactly one line, and the end line must agree with them."""
    listed = LISTED_MISSES if listed is None else listed
    if unknown := set(listed) - set(names):
        raise LogicError(f"listed misses name no case: {', '.join(sorted(unknown))}")
    failed, case_lines, end = {}, [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"garbled case line: {line!r}")
            name = match.group(1)
            if name in failed:
                raise LogicError(f"case {name} printed twice")
            failed[name] = int(match.group(2))
            case_lines.append(line)
        elif line.startswith("end:"):
            if end is not None or not (end := SEARCH_END.fullmatch(line)):
                raise LogicError(f"garbled or repeated end line: {line!r}")
    if missing := [name for name in names if name not in failed]:
        raise LogicError(f"no line for case {', '.join(missing)}")
    if extra := set(failed) - set(names):
        raise LogicError(f"lines for unknown cases {', '.join(sorted(extra))}")
    if end is None:
        raise LogicError("no end line: the bench stopped early")
    if int(end.group(1)) != sum(failed.values()) or int(end.group(2)) != len(names):
        raise LogicError(f"end line {end.group(0)!r} disagrees with the {len(names)} case lines "
                         f"({sum(failed.values())} failed checks)")
    failures = sum(count for name, count in failed.items() if name not in listed)
    misses = [name for name in listed if failed[name]]
    return failures, misses, case_lines


def parse_reset(text):
    """Unknown outputs over both trim_en settings; each must be sampled."""
    counts, end = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset "):
            match = RESET_LINE.fullmatch(line)
            if not match or match.group(1) in counts:
                raise LogicError(f"garbled or repeated reset line: {line!r}")
            counts[match.group(1)] = (int(match.group(2)), int(match.group(3)))
        elif line.startswith("end:"):
            if end is not None or not (end := RESET_END.fullmatch(line)):
                raise LogicError(f"garbled or repeated end line: {line!r}")
    if missing := [side for side in ("low", "high") if side not in counts]:
        raise LogicError(f"no reset line for trim_en {' and '.join(missing)}")
    if any(samples == 0 for _, samples in counts.values()):
        raise LogicError("a reset line counts no samples")
    if end is None:
        raise LogicError("no end line: the reset test stopped early")
    unknown = sum(count for count, _ in counts.values())
    if int(end.group(1)) != unknown or int(end.group(2)) != sum(s for _, s in counts.values()):
        raise LogicError(f"end line {end.group(0)!r} disagrees with the reset lines")
    return unknown


# RUNS

def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"{' '.join(map(str, command))} exited with {done.returncode}; "
                         f"see {log}\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def simulate(bench, work, plusargs=()):
    image = work / f"{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", image, RTL, bench], work / f"{bench.stem}.build.log",
        work)
    return run(["vvp", "-n", image, *plusargs], work / f"{bench.stem}.log", work)


def main(argv):
    if len(argv) > 1:
        work = pathlib.Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        work = DEFAULT_WORK
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    try:
        rows = case_table()
        table = work / "cases.txt"
        write_table(rows, table)
        text = simulate(SEARCH_TB, work, [f"+cases={table}"])
        names = [*BUILT_IN_CASES, *(r[0] for r in rows)]
        failures, misses, case_lines = parse_search(text, names)
        for line in case_lines:
            print(line)
        for name in misses:
            print(f"listed miss {name}: {LISTED_MISSES[name]}")
        for name in sorted(set(LISTED_MISSES) - set(misses)):
            print(f"note: listed miss {name} passes now")
        print(f"failures = {failures}")
        if LISTED_MISSES:
            print(f"listed_misses = {len(misses)}")
    except LogicError as error:
        print(f"logic: search bench: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"reset_unknowns = {parse_reset(simulate(RESET_TB, work))}")
    except LogicError as error:
        print(f"logic: reset test: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
