#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (Check, MeasurementError, NgspiceSession, code_from_bits,  # noqa: E402
                     count_errors, find_thresholds, hysteresis_mv, logic_level)

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "monitor.sp"
TRIM_LOGIC = ROOT / "benches" / "lib" / "trim_logic.sp"

# TRIM CONDITIONS
TRIM_TEMP_C = 27
TRIM_VDDA_V = 3.3
TRIM_RAIL_V = 1.62

# TRANSIENT
# Step capped at one rail edge (10 Ohm into 10 nF, 0.1 us). Every rail step is made at a stop,
# which is a breakpoint, so the step is cut there as well.
TRAN = "tran 20n 2m 0 100n"
# ngspice drops trtol from 7 to 1 for the whole circuit when any XSPICE device is present. We set
# it back to 7, since the trim logic's bridges are the only such devices, and the analog side
# then keeps the truncation-error control of every other bench.
ANALOG_TRTOL = "set xtrtol=7"
# The clock's first edge is moved past the run in the use phase, so that it sets no breakpoints
# there. The logic needs no clock with trim_en low.
CLOCK_STOP = "alter @Vclk[pulse] = [ 0 1.62 1 20n 20n 480n 2 ]"

# SEARCH PHASE
SEARCH_POLL_S = 5e-6
SEARCH_POLLS_MAX = 80

# USE PHASE
USE_STARTUP_S = 40e-6
DECISION_RESET_S = 4e-6
DECISION_SETTLE_S = 8e-6

# The good reset lies above any release the rows allow (1.65 + 0.04 V) and the bad reset
# below any trip they allow (1.59 V).
RAIL_GOOD_RESET_V = 1.95
RAIL_BAD_RESET_V = 1.45
BISECT_RESOLUTION_V = 0.4e-3

# Brackets around the trip row's 1.59-1.65 V and the hysteresis row's 20-40 mV. Each is a
# binary subdivision of the full 1.45-1.95 V and 150 mV spans, so every level tried lies on the
# grid of a search over the full span.
FALLING_LOW_V = 1.575
FALLING_HIGH_V = 1.70
RISING_SPAN_V = 0.075

# I/O RAIL
# The same for the I/O rows' 2.75-2.85 V and 35-70 mV, on the full 2.5-3.3 V and 200 mV spans.
# Both rails are bisected in the same decisions, in as many steps.
IO_GOOD_RESET_V = 3.30
IO_BAD_RESET_V = 2.50
IO_FALLING_LOW_V = 2.70
IO_FALLING_HIGH_V = 2.90
IO_RISING_SPAN_V = 0.10
IO_IDLE_V = 3.30

# With code_in forced, the trips lie wherever that code puts them, so both rails are bisected
# over their full spans, in two more decisions each. The profile's levels are placed for the
# searched code and are not run.
FULL_FALLING = ((RAIL_BAD_RESET_V, RAIL_GOOD_RESET_V), (IO_BAD_RESET_V, IO_GOOD_RESET_V))
ROW_FALLING = ((FALLING_LOW_V, FALLING_HIGH_V), (IO_FALLING_LOW_V, IO_FALLING_HIGH_V))

# The I/O trip is designed at 2.80 / 1.625 of the core's, whatever the code.
IO_TO_CORE_TRIP = 2.80 / 1.625

# RAIL PROFILE
# (name, rail level, I/O rail level, expected BOD, expected BOD_IO). Every level lies outside
# the trips and releases that the rows allow, so a correct monitor has one answer. Each rail
# also crosses its thresholds alone, so that a swapped or shared output shows.
PROFILE = (
    ("rails good", 1.80, 3.30, 0, 0),
    ("I/O rail alone falls below its lowest trip", 1.80, 2.73, 0, 1),
    ("I/O rail rises above its highest release", 1.80, 2.95, 0, 0),
    ("rail alone falls below the lowest trip", 1.58, 2.95, 1, 0),
    ("rail rises above the highest release", 1.70, 2.95, 0, 0),
    ("both fall above the highest trips", 1.66, 2.87, 0, 0),
    ("both fall below the lowest trips", 1.58, 2.73, 1, 1),
    ("both fall further", 1.50, 2.50, 1, 1),
    ("both rise below the lowest releases", 1.605, 2.775, 1, 1),
    ("both rise above the highest releases", 1.70, 2.95, 0, 0),
    ("both rise to the top of their ranges", 1.95, 3.60, 0, 0),
)
BITS = ("T0", "T1", "T2", "T3", "T4")
CODE_SOURCES = ("Vc0", "Vc1", "Vc2", "Vc3", "Vc4")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def write_deck(run_dir):
    text = TEMPLATE.read_text()
    fields = {
        "@HEADER@": env("SIGNOFF_HEADER"),
        "@NETLIST@": env("SIGNOFF_NETLIST"),
        "@ROOT@": str(ROOT),
        "@PDK_ROOT@": env("PDK_ROOT"),
        "@TRIM_LOGIC@": TRIM_LOGIC.read_text().replace("$ROOT", str(ROOT)),
        "@VDDA_TRIM@": f"{TRIM_VDDA_V}",
        "@RAIL_TRIM@": f"{TRIM_RAIL_V}",
    }
    for key, value in fields.items():
        text = text.replace(key, value)
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise MeasurementError("monitor deck has an unfilled field")
    deck = run_dir / "monitor_run.sp"
    deck.write_text(text)
    return deck


class Monitor:
    """Time is kept by the script and the rails are set by alter."""

    def __init__(self, session):
        self.s = session
        self.t = 0.0
        self.rail = TRIM_RAIL_V

    def start(self, t_stop, tran):
        self.t = self.s.run_to(t_stop, first=tran)

    def wait(self, seconds):
        self.t = self.s.run_to(self.t + seconds)

    def set_rail(self, volts):
        self.s.send([f"alter Vrail dc = {volts:.6f}"])
        self.rail = volts

    def set_io(self, volts):
        self.s.send([f"alter Vio dc = {volts:.6f}"])

    def level(self, node):
        return logic_level(self.s.last(f"v({node})"), self.rail)

    def good_after(self, resets_v, levels_v):
        """Both rails from their resets to their levels, then whether BOD and BOD_IO are low.
        A rail without a level stays at its reset."""
        self.set_rail(resets_v[0])
        self.set_io(resets_v[1])
        self.wait(DECISION_RESET_S)
        if levels_v[0] is not None:
            self.set_rail(levels_v[0])
        if levels_v[1] is not None:
            self.set_io(levels_v[1])
        self.wait(DECISION_SETTLE_S)
        return [self.level("BOD") == 0, self.level("BOD_IO") == 0]


def find_trips(mon, falling_brackets=ROW_FALLING):
    """Falling and rising trips of the rail and of the I/O rail.

    The brackets' ends are not tried on their own: a bracket that never leaves an end is the
    error instead, which saves four of 21 decisions in every run.
    """
    falling, io_falling = find_thresholds(
        lambda levels: mon.good_after((RAIL_GOOD_RESET_V, IO_GOOD_RESET_V), levels),
        list(falling_brackets), BISECT_RESOLUTION_V, check_ends=False)
    rising, io_rising = find_thresholds(
        lambda levels: mon.good_after((RAIL_BAD_RESET_V, IO_BAD_RESET_V), levels),
        [(falling, falling + RISING_SPAN_V), (io_falling, io_falling + IO_RISING_SPAN_V)],
        BISECT_RESOLUTION_V, check_ends=False)
    return falling, rising, io_falling, io_rising


def io_ratio_error_mv(falling_v, io_falling_v):
    """I/O trip minus the core's trip scaled by the design ratio."""
    return (io_falling_v - falling_v * IO_TO_CORE_TRIP) * 1e3


def use_commands(temp_c, vdda_v, code):
    cmds = [f"option temp={temp_c}",
            f"alter @Vvdda[pulse] = [ 0 {vdda_v} 1u 10u 10u 1 2 ]",
            "alter Vtrimen dc = 0", "alter Vstart dc = 0", CLOCK_STOP]
    for k, src in enumerate(CODE_SOURCES):
        cmds.append(f"alter {src} dc = {TRIM_RAIL_V if (code >> k) & 1 else 0}")
    return cmds


def run(run_dir, temp_c, vdda_v, log, forced_code=None):
    deck = write_deck(run_dir)
    session = NgspiceSession(cwd=run_dir, log=log)
    mon = Monitor(session)
    figures = {}
    checks = []
    io_checks = []
    try:
        session.send([f"source {deck}", "set num_threads=1", ANALOG_TRTOL,
                      f"option temp={TRIM_TEMP_C}"])
        # SEARCH PHASE
        mon.start(SEARCH_POLL_S, tran=TRAN)
        done = 0
        for _ in range(SEARCH_POLLS_MAX):
            done = mon.level("DONE")
            if done:
                break
            mon.wait(SEARCH_POLL_S)
        checks.append(Check("trim search done", 1, done))
        if not done:
            raise MeasurementError("the trim search did not finish")
        err = mon.level("ERR")
        code = code_from_bits([mon.level(b) for b in BITS])
        checks.append(Check("trim err low", 0, err))
        figures["code"] = code
        figures["err"] = err
        print(f"trim search: code {code}, err {err}, done at {mon.t * 1e6:.0f} us",
              file=sys.stderr)

        # USE PHASE
        if forced_code is not None:
            code = forced_code
            figures["code_used"] = code
        session.send(use_commands(temp_c, vdda_v, code))
        mon.set_rail(1.80)
        mon.start(USE_STARTUP_S, tran=TRAN)
        checks.append(Check("RDY after start-up", 1, mon.level("RDY")))
        used = code_from_bits([mon.level(b) for b in BITS])
        checks.append(Check(f"TRIM equals code_in ({code}) with trim_en low", code, used))

        falling, rising, io_falling, io_rising = find_trips(
            mon, ROW_FALLING if forced_code is None else FULL_FALLING)
        figures["falling_v"] = round(falling, 5)
        figures["rising_v"] = round(rising, 5)
        figures["hyst_mv"] = round(hysteresis_mv(falling, rising), 2)
        figures["io_falling_v"] = round(io_falling, 5)
        figures["io_rising_v"] = round(io_rising, 5)
        figures["io_hyst_mv"] = round(hysteresis_mv(io_falling, io_rising), 2)
        figures["io_ratio_error_mv"] = round(io_ratio_error_mv(falling, io_falling), 3)

        # RAIL PROFILE
        mon.set_rail(1.80)
        mon.set_io(IO_IDLE_V)
        mon.wait(DECISION_RESET_S)
        if forced_code is not None:
            print(f"rail profile not run: its levels are placed for the searched code, "
                  f"not for code {forced_code}", file=sys.stderr)
        for name, level, io_level, expected, io_expected in (
                PROFILE if forced_code is None else ()):
            mon.set_rail(level)
            mon.set_io(io_level)
            mon.wait(DECISION_SETTLE_S)
            checks.append(Check(name, expected, mon.level("BOD")))
            checks.append(Check(name + ", RDY", 1, mon.level("RDY")))
            io_checks.append(Check(name + ", BOD_IO", io_expected, mon.level("BOD_IO")))

        # COST OF THE RUN, FOR THE LOG
        session.send(["rusage tranpoints accept rejected traniter trantime"])
    finally:
        session.close()
    for check in checks + io_checks:
        print(check.line(), file=sys.stderr)
    if forced_code is None:
        figures["errors"] = count_errors(checks)
        figures["io_errors"] = count_errors(io_checks)
    elif count_errors(checks):
        raise MeasurementError(f"with code {forced_code}: {count_errors(checks)} wrong states "
                               "before the trips")
    return figures


def forced_code(argv):
    """The code of `--code N`, which replaces the searched code in the use phase, or None."""
    if not argv:
        return None
    if len(argv) != 2 or argv[0] != "--code":
        raise MeasurementError(f"usage: monitor.py [--code N], not {' '.join(argv)}")
    try:
        code = int(argv[1])
    except ValueError as exc:
        raise MeasurementError(f"code {argv[1]} is not a number") from exc
    if not 0 <= code < 2 ** len(BITS):
        raise MeasurementError(f"code {code} outside 0..{2 ** len(BITS) - 1}")
    return code


def main(argv):
    try:
        code = forced_code(argv)
        run_dir = pathlib.Path(env("SIGNOFF_DIR"))
        temp_c = float(env("SIGNOFF_TEMP"))
        vdda_v = float(env("SIGNOFF_VDD"))
        with open(run_dir / "monitor_ngspice.log", "w") as log:
            figures = run(run_dir, temp_c, vdda_v, log, code)
    except MeasurementError as exc:
        print(f"monitor: not measured: {exc}", file=sys.stderr)
        return 1
    names = ["falling_v", "rising_v", "hyst_mv", "code", "err", "io_falling_v", "io_rising_v",
             "io_hyst_mv", "io_ratio_error_mv"]
    names += ["errors", "io_errors"] if code is None else ["code_used"]
    for name in names:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
