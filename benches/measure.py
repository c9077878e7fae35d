"""Measurement code of khatrip's command benches.

An interactive ngspice session (pipe mode) that runs a transient in stretches and reads node
voltages at each stop; logic-level decisions on the monitor's outputs; the bisection that finds a
trip point of the rail; the count of wrong output states. Every routine raises
MeasurementError when its input is missing or cannot be read, so that a figure that could not be
measured is never printed as a number.
"""

import re
import subprocess

# A logic output reads 1 above this share of its supply and 0 below the other; between them
# the output is undecided (a wrong state, never a guess).
LOGIC_HIGH_SHARE = 0.7
LOGIC_LOW_SHARE = 0.3

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR_PATTERNS = (
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"fatal error", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not a valid", re.IGNORECASE),
)


class MeasurementError(RuntimeError):
    """A figure could not be measured: missing, garbled or undecided input."""


def parse_value(text, name):
    """Value of the last `name = number` line of ngspice text (print or echo output).

    >>> parse_value("v(bod)[length(v(bod))-1] = 1.62e+00", "v(bod)[length(v(bod))-1]")
    1.62
    """
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(" + _NUMBER + r")\s*$",
                         re.IGNORECASE)
    found = None
    for line in text.splitlines():
        m = pattern.match(line)
        if m:
            found = float(m.group(1))
    if found is None:
        raise MeasurementError(f"no value of '{name}' in ngspice output")
    return found


def check_output(text):
    """Raise MeasurementError when ngspice output reports an error or an aborted run."""
    for line in text.splitlines():
        if line.lstrip().startswith("ngspice") and "->" in line:
            continue  # the prompt echoing a command, not a message
        for pattern in _ERROR_PATTERNS:
            if pattern.search(line):
                raise MeasurementError(f"ngspice reported: {line.strip()}")


def logic_level(volts, supply):
    """0 or 1 for an output of a logic supply `supply`; MeasurementError when undecided."""
    if supply <= 0:
        raise MeasurementError(f"logic supply {supply} V is not positive")
    if volts > LOGIC_HIGH_SHARE * supply:
        return 1
    if volts < LOGIC_LOW_SHARE * supply:
        return 0
    raise MeasurementError(f"undecided logic level {volts:.3f} V on a {supply:.3f} V supply")


def code_from_bits(bits):
    """Trim code from its bits, least significant first."""
    if any(b not in (0, 1) for b in bits):
        raise MeasurementError(f"trim bits {bits} are not all 0 or 1")
    return sum(b << k for k, b in enumerate(bits))


def find_threshold(is_above, lo, hi, resolution):
    """Threshold of a rail level by bisection.

    is_above(level) runs one decision and says whether `level` lies above the threshold (the
    monitor reads rail-good there). The bracket is checked first: `lo` must read below and
    `hi` above, else the threshold is outside the range and MeasurementError is raised. The
    number of steps is fixed by the range and the resolution. Returns the bracket's centre.
    """
    if not hi > lo:
        raise MeasurementError(f"empty bisection range {lo}..{hi}")
    if resolution <= 0:
        raise MeasurementError("bisection resolution must be positive")
    if is_above(lo):
        raise MeasurementError(f"threshold below the range: {lo:.4f} V already reads above")
    if not is_above(hi):
        raise MeasurementError(f"threshold above the range: {hi:.4f} V still reads below")
    steps = 0
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        if is_above(mid):
            hi = mid
        else:
            lo = mid
        steps += 1
    return 0.5 * (lo + hi)


def hysteresis_mv(falling_v, rising_v):
    """Rail-referred hysteresis in mV, signed: positive when release lies above the trip."""
    return (rising_v - falling_v) * 1000.0


class Check:
    """One functional check: a named output expected at a logic level."""

    def __init__(self, name, expected, measured):
        self.name = name
        self.expected = expected
        self.measured = measured

    @property
    def ok(self):
        return self.measured == self.expected

    def line(self):
        state = "ok" if self.ok else "WRONG"
        return f"check {self.name}: expected {self.expected}, read {self.measured} ({state})"


def count_errors(checks):
    """Number of wrong output states; an empty list cannot show a function and fails."""
    if not checks:
        raise MeasurementError("no functional check ran")
    return sum(0 if c.ok else 1 for c in checks)


# A transient stop: the backup just past the target, and the most it may be late.
STOP_BACKUP_S = 50e-9
STOP_OVERSHOOT_S = 1e-6


def check_reached(reached, t_stop):
    """MeasurementError unless a transient stopped at t_stop (within STOP_OVERSHOOT_S after)."""
    if reached < t_stop * (1 - 1e-6) - 1e-12:
        raise MeasurementError(f"transient ended at {reached:.6g} s, short of {t_stop:.6g} s")
    if reached > t_stop + STOP_OVERSHOOT_S:
        raise MeasurementError(f"transient ran on to {reached:.6g} s past its stop at "
                               f"{t_stop:.6g} s")


class NgspiceSession:
    """ngspice in pipe mode (`ngspice -p`), fed commands on stdin.

    Each exchange ends with an echo of a unique marker, so the output of one batch of commands
    is read up to that marker and checked for errors. The process's end before the marker is a
    failed simulation.
    """

    def __init__(self, argv=("ngspice", "-p"), cwd=None, log=None):
        self.proc = subprocess.Popen(
            list(argv), cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.log = log

    def send(self, commands):
        """Run ngspice commands; return their output, raising on any reported error."""
        self.count += 1
        marker = f"@@khatrip_{self.count}@@"
        try:
            for command in commands:
                self.proc.stdin.write(command + "\n")
            self.proc.stdin.write(f"echo {marker}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as exc:
            raise MeasurementError("ngspice ended before its commands were sent") from exc
        lines = []
        for line in self.proc.stdout:
            if self.log is not None:
                self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise MeasurementError("ngspice ended before finishing: " + "".join(lines[-5:]))
        text = "".join(lines)
        check_output(text)
        return text

    def last(self, vector):
        """Last value of a transient vector, e.g. v(bod)."""
        name = f"{vector}[length({vector})-1]"
        return parse_value(self.send([f"print {name}"]), name)

    def run_to(self, t_stop, first=None):
        """Advance the transient to t_stop (first=`tran ...` starts it) and check it got there.

        ngspice's `stop when time = T` once let a transient run on to its end (monitor, tt,
        125 C, mismatch sample 20), so a second stop just past T backs it up, and a stop more
        than STOP_OVERSHOOT_S late is an error rather than a decision read at the wrong time.
        """
        cmds = ["delete all", f"stop when time = {t_stop:.9g}",
                f"stop when time > {t_stop + STOP_BACKUP_S:.9g}"]
        cmds.append(first if first else "resume")
        self.send(cmds)
        reached = self.last("time")
        check_reached(reached, t_stop)
        return reached

    def close(self):
        try:
            if self.proc.poll() is None:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.communicate(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired, ValueError):
            self.proc.kill()
