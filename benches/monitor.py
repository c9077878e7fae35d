#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import (Check, MeasurementError, NgspiceSession, code_from_bits,  # noqa: E402
                     count_errors, find_threshold, hysteresis_mv, logic_level)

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

# RAIL PROFILE
# (name, rail level, expected BOD). Every level lies outside the trips and releases that the
# trip and hysteresis rows allow, so a correct monitor has one answer.
PROFILE = (
    ("rail 1.80 V, good", 1.80, 0),
    ("fall to 1.66 V, above the highest trip", 1.66, 0),
    ("fall to 1.58 V, below the lowest trip", 1.58, 1),
    ("fall to 1.50 V", 1.50, 1),
    ("rise to 1.605 V, below the lowest release", 1.605, 1),
    ("rise to 1.70 V, above the highest release", 1.70, 0),
    ("rise to 1.95 V", 1.95, 0),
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
    """Time is kept by the script and the rail is set by alter."""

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

    def level(self, node):
        return logic_level(self.s.last(f"v({node})"), self.rail)

    def bod_after(self, reset_v, level_v):
        self.set_rail(reset_v)
        self.wait(DECISION_RESET_S)
        self.set_rail(level_v)
        self.wait(DECISION_SETTLE_S)
        return self.level("BOD")


def find_trips(mon):
    falling = find_threshold(lambda v: mon.bod_after(RAIL_GOOD_RESET_V, v) == 0,
                             FALLING_LOW_V, FALLING_HIGH_V, BISECT_RESOLUTION_V)
    rising = find_threshold(lambda v: mon.bod_after(RAIL_BAD_RESET_V, v) == 0,
                            falling, falling + RISING_SPAN_V, BISECT_RESOLUTION_V)
    return falling, rising


def use_commands(temp_c, vdda_v, code):
    cmds = [f"option temp={temp_c}",
            f"alter @Vvdda[pulse] = [ 0 {vdda_v} 1u 10u 10u 1 2 ]",
            "alter Vtrimen dc = 0", "alter Vstart dc = 0", CLOCK_STOP]
    for k, src in enumerate(CODE_SOURCES):
        cmds.append(f"alter {src} dc = {TRIM_RAIL_V if (code >> k) & 1 else 0}")
    return cmds


def run(run_dir, temp_c, vdda_v, log):
    deck = write_deck(run_dir)
    session = NgspiceSession(cwd=run_dir, log=log)
    mon = Monitor(session)
    figures = {}
    checks = []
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
        session.send(use_commands(temp_c, vdda_v, code))
        mon.set_rail(1.80)
        mon.start(USE_STARTUP_S, tran=TRAN)
        checks.append(Check("RDY after start-up", 1, mon.level("RDY")))
        used = code_from_bits([mon.level(b) for b in BITS])
        checks.append(Check(f"TRIM equals code_in ({code}) with trim_en low", code, used))

        falling, rising = find_trips(mon)
        figures["falling_v"] = round(falling, 5)
        figures["rising_v"] = round(rising, 5)
        figures["hyst_mv"] = round(hysteresis_mv(falling, rising), 2)

        # RAIL PROFILE
        mon.set_rail(1.80)
        mon.wait(DECISION_RESET_S)
        for name, level, expected in PROFILE:
            mon.set_rail(level)
            mon.wait(DECISION_SETTLE_S)
            checks.append(Check(name, expected, mon.level("BOD")))
            checks.append(Check(name + ", RDY", 1, mon.level("RDY")))

        # COST OF THE RUN, FOR THE LOG
        session.send(["rusage tranpoints accept rejected traniter trantime"])
    finally:
        session.close()
    for check in checks:
        print(check.line(), file=sys.stderr)
    figures["errors"] = count_errors(checks)
    return figures


def main():
    try:
        run_dir = pathlib.Path(env("SIGNOFF_DIR"))
        temp_c = float(env("SIGNOFF_TEMP"))
        vdda_v = float(env("SIGNOFF_VDD"))
        with open(run_dir / "monitor_ngspice.log", "w") as log:
            figures = run(run_dir, temp_c, vdda_v, log)
    except MeasurementError as exc:
        print(f"monitor: not measured: {exc}", file=sys.stderr)
        return 1
    for name in ("falling_v", "rising_v", "hyst_mv", "code", "err", "errors"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
