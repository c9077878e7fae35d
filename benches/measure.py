import re
import subprocess

# LOGIC THRESHOLDS, SHARES OF THE SUPPLY
# An output between the two is undecided, a wrong state and never a guess.
LOGIC_HIGH_SHARE = 0.7
LOGIC_LOW_SHARE = 0.3

# NGSPICE OUTPUT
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
    """Value of the last `name = number` line."""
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


def point_lines(text, tag, fields):
    """Rows of numbers from lines 'tag f1 f2 ...' of ngspice output, each of `fields` numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise MeasurementError(f"garbled line: {line.strip()}")
        try:
            rows.append([float(w) for w in words[1:]])
        except ValueError as exc:
            raise MeasurementError(f"garbled line: {line.strip()}") from exc
    if not rows:
        raise MeasurementError(f"no '{tag}' lines in ngspice output")
    return rows


def check_output(text):
    for line in text.splitlines():
        if line.lstrip().startswith("ngspice") and "->" in line:
            continue  # the prompt echoing a command, not a message
        for pattern in _ERROR_PATTERNS:
            if pattern.search(line):
                raise MeasurementError(f"ngspice reported: {line.strip()}")


def logic_level(volts, supply):
    if supply <= 0:
        raise MeasurementError(f"logic supply {supply} V is not positive")
    if volts > LOGIC_HIGH_SHARE * supply:
        return 1
    if volts < LOGIC_LOW_SHARE * supply:
        return 0
    raise MeasurementError(f"undecided logic level {volts:.3f} V on a {supply:.3f} V supply")


def code_from_bits(bits):
    """Bits least significant first."""
    if any(b not in (0, 1) for b in bits):
        raise MeasurementError(f"trim bits {bits} are not all 0 or 1")
    return sum(b << k for k, b in enumerate(bits))


def find_threshold(is_above, lo, hi, resolution):
    """The ends are tried first, so a threshold outside lo..hi is an error, never a bound."""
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


def find_thresholds(decide, ranges, resolution, check_ends=True):
    """Thresholds of several outputs bisected in the same decisions.

    decide(levels) sets one level for each search, None for a search that has finished, and
    returns for each search whether its output reads above. Each search takes the levels that
    find_threshold would take alone; the ends are tried first, as there. Without check_ends the
    two end decisions are left out, and a search whose bracket never left an end is the error
    instead, so a threshold within one resolution of an end reads as outside.
    """
    if not ranges:
        raise MeasurementError("no threshold to search")
    if resolution <= 0:
        raise MeasurementError("bisection resolution must be positive")
    bounds = []
    for lo, hi in ranges:
        if not hi > lo:
            raise MeasurementError(f"empty bisection range {lo}..{hi}")
        bounds.append([lo, hi])
    count = len(bounds)

    def ask(levels):
        answers = list(decide(levels))
        if len(answers) != count:
            raise MeasurementError(f"{len(answers)} decisions read for {count} searches")
        return answers

    ends = [tuple(b) for b in bounds]
    if check_ends:
        for k, above in enumerate(ask([lo for lo, _ in bounds])):
            if above:
                raise MeasurementError(f"threshold {k} below the range: {bounds[k][0]:.4f} V "
                                       "already reads above")
        for k, above in enumerate(ask([hi for _, hi in bounds])):
            if not above:
                raise MeasurementError(f"threshold {k} above the range: {bounds[k][1]:.4f} V "
                                       "still reads below")
    while True:
        active = [hi - lo > resolution for lo, hi in bounds]
        if not any(active):
            break
        levels = [0.5 * (lo + hi) if on else None for (lo, hi), on in zip(bounds, active)]
        for k, above in enumerate(ask(levels)):
            if levels[k] is None:
                continue
            bounds[k][1 if above else 0] = levels[k]
    if not check_ends:
        for k, ((lo, hi), (lo_end, hi_end)) in enumerate(zip(bounds, ends)):
            if lo == lo_end:
                raise MeasurementError(f"threshold {k} below the range: every level down to "
                                       f"{hi:.4f} V read above")
            if hi == hi_end:
                raise MeasurementError(f"threshold {k} above the range: every level up to "
                                       f"{lo:.4f} V read below")
    return [0.5 * (lo + hi) for lo, hi in bounds]


def hysteresis_mv(falling_v, rising_v):
    """Signed, positive when the release lies above the trip."""
    return (rising_v - falling_v) * 1000.0


class Check:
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
    """An empty list fails, since it shows no function."""
    if not checks:
        raise MeasurementError("no functional check ran")
    return sum(0 if c.ok else 1 for c in checks)


# TRANSIENT STOPS
# a backup stop just past the target, and the most a stop may be late
STOP_BACKUP_S = 50e-9
STOP_OVERSHOOT_S = 1e-6


def check_reached(reached, t_stop):
    if reached < t_stop * (1 - 1e-6) - 1e-12:
        raise MeasurementError(f"transient ended at {reached:.6g} s, short of {t_stop:.6g} s")
    if reached > t_stop + STOP_OVERSHOOT_S:
        raise MeasurementError(f"transient ran on to {reached:.6g} s past its stop at "
                               f"{t_stop:.6g} s")


class NgspiceSession:
    """ngspice -p. Each batch of commands ends with an echoed marker, read up to it."""

    def __init__(self, argv=("ngspice", "-p"), cwd=None, log=None):
        self.proc = subprocess.Popen(
            list(argv), cwd=cwd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.log = log

    def send(self, commands):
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
        name = f"{vector}[length({vector})-1]"
        return parse_value(self.send([f"print {name}"]), name)

    def run_to(self, t_stop, first=None):
        """A second stop just past t_stop backs up the first.

        `stop when time = T` once let a transient run on to its end (monitor, tt, 125 C,
        mismatch sample 20). A stop more than STOP_OVERSHOOT_S late is an error rather than a
        decision read at the wrong time.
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
