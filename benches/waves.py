import math
import os
import pathlib
import sys

from measure import LOGIC_HIGH_SHARE, LOGIC_LOW_SHARE, MeasurementError


def load_wrdata(path):
    """Written with wr_singlescale and wr_vecnames. Names are lower-cased, as ngspice ignores
    case."""
    try:
        lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasurementError(f"cannot read {path}: {exc}") from exc
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].lower().split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: no header with a time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from exc
        if any(math.isnan(v) for v in values):
            raise MeasurementError(f"{path}:{number}: nan")
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns["time"]:
        raise MeasurementError(f"{path}: no data rows")
    return columns


def states(bod, rail):
    """A state holds through the band between the thresholds, so a slow edge is one change."""
    out = []
    state = None
    for v, supply in zip(bod, rail):
        if v > LOGIC_HIGH_SHARE * supply:
            state = 1
        elif v < LOGIC_LOW_SHARE * supply:
            state = 0
        out.append(state)
    return out


def check_window(time, out, rail, t_to, state):
    if state not in (0, 1):
        raise MeasurementError(f"logic state {state} is not 0 or 1")
    if len(time) != len(out) or len(time) != len(rail):
        raise MeasurementError("waveforms of unequal length")
    if not time or time[-1] < t_to:
        raise MeasurementError(f"waveform ends before {t_to:.3g} s")


def entries(time, out, rail, t_from, t_to, state):
    """A state already held at t_from counts as one entry."""
    check_window(time, out, rail, t_to, state)
    count = 0
    previous = None
    for t, s in zip(time, states(out, rail)):
        if t < t_from or t > t_to:
            continue
        if s == state and previous != state:
            count += 1
        previous = s
    return count


def first_entry(time, out, rail, t_from, t_to, state):
    """Index of the first sample inside the window where the output enters `state`."""
    check_window(time, out, rail, t_to, state)
    previous = None
    for k, (t, s) in enumerate(zip(time, states(out, rail))):
        if t_from <= t <= t_to and s == state and previous not in (None, state):
            return k
        if t >= t_from:
            previous = s
    raise MeasurementError(f"no entry into state {state} between {t_from:.3g} and {t_to:.3g} s")


def releases(time, bod, rail, t_from, t_to):
    return entries(time, bod, rail, t_from, t_to, 0)


def state_at(time, out, rail, t):
    if not time or t < time[0] or t > time[-1]:
        raise MeasurementError(f"no sample at {t:.3g} s")
    k = max(i for i, ti in enumerate(time) if ti <= t)
    state = states(out[:k + 1], rail[:k + 1])[-1]
    if state is None:
        raise MeasurementError(f"output undecided at {t:.3g} s")
    return state


def settle_time(time, bod, rail, t_ref, expected):
    """Zero if the output already holds its state at t_ref. It must hold it at the end."""
    st = states(bod, rail)
    if not st or st[-1] != expected:
        raise MeasurementError(f"output is not {expected} at the end of the waveform")
    last_entry = time[0]
    for k in range(1, len(st)):
        if st[k] == expected and st[k - 1] != expected:
            last_entry = time[k]
    return max(0.0, last_entry - t_ref)


def post(bench, wave_file, figures):
    """Returns 1 and prints no figure when the waveform cannot be measured."""
    try:
        run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        result = figures(load_wrdata(run_dir / wave_file))
    except MeasurementError as exc:
        print(f"{bench}: not measured: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


def first_rise(time, values, level):
    """Time at which `values` first rises through `level`, interpolated between samples. A
    waveform that starts at or above the level has no such crossing and fails."""
    if len(time) != len(values):
        raise MeasurementError("waveforms of unequal length")
    if not values or values[0] >= level:
        raise MeasurementError(f"waveform does not start below {level:.3g}")
    for k in range(1, len(values)):
        if values[k] >= level:
            v0, v1 = values[k - 1], values[k]
            return time[k - 1] + (time[k] - time[k - 1]) * (level - v0) / (v1 - v0)
    raise MeasurementError(f"waveform never rises through {level:.3g}")
