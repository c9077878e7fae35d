"""Tests of the monitor command bench's search and use-phase set-up (benches/monitor.py)."""

import pathlib
import re
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import monitor  # noqa: E402
from measure import MeasurementError, find_threshold  # noqa: E402

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    assert m, f"not a SPICE number: {text}"
    return float(m.group(1)) * SPICE_SCALE[m.group(2)]


class Comparator:
    """A session standing in for ngspice: an ideal comparator with hysteresis on the rail."""

    def __init__(self, trip, release, bod_volts=None):
        self.trip = trip
        self.release = release
        self.bod_volts = bod_volts
        self.rail = 1.8
        self.tripped = False
        self.levels = []

    def send(self, commands):
        for command in commands:
            m = re.fullmatch(r"alter Vrail dc = (\S+)", command)
            if m:
                self.rail = float(m.group(1))
                self.levels.append(self.rail)
                if self.rail < self.trip:
                    self.tripped = True
                elif self.rail > self.release:
                    self.tripped = False
        return ""

    def run_to(self, t_stop, first=None):
        return t_stop

    def last(self, vector):
        assert vector.lower() == "v(bod)"
        if self.bod_volts is not None:
            return self.bod_volts
        return self.rail if self.tripped else 0.0


def trips(trip, release, **kwargs):
    comparator = Comparator(trip, release, **kwargs)
    return monitor.find_trips(monitor.Monitor(comparator)), comparator


# ---- the trip and release searches --------------------------------------------------------

def test_find_trips_known_answer():
    (falling, rising), comparator = trips(1.6252, 1.6546)
    assert falling == pytest.approx(1.6252, abs=0.15e-3)
    assert rising == pytest.approx(1.6546, abs=0.15e-3)
    assert (rising - falling) * 1e3 == pytest.approx(29.4, abs=0.3)
    assert len(comparator.levels) == 2 * (11 + 10)  # reset and level per decision


@pytest.mark.parametrize("trip, release", [
    (1.6252, 1.6546), (1.6232, 1.6527), (1.6188, 1.6480), (1.5912, 1.6115), (1.6493, 1.6891)])
def test_find_trips_same_as_full_span(trip, release):
    (falling, rising), _ = trips(trip, release)
    full_falling = find_threshold(lambda v: v > trip, monitor.RAIL_BAD_RESET_V,
                                  monitor.RAIL_GOOD_RESET_V, monitor.BISECT_RESOLUTION_V)
    full_rising = find_threshold(lambda v: v > release, full_falling, full_falling + 0.15,
                                 monitor.BISECT_RESOLUTION_V)
    assert falling == pytest.approx(full_falling, abs=1e-9)
    assert rising == pytest.approx(full_rising, abs=1e-9)


def test_brackets_hold_the_rows():
    limits = tomllib.loads((ROOT / "signoff" / "khatrip.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert monitor.FALLING_LOW_V < rows["trip"]["min"] - 0.01
    assert monitor.FALLING_HIGH_V > rows["trip"]["max"] + 0.01
    assert monitor.RISING_SPAN_V * 1e3 > rows["hysteresis"]["max"] + 10
    assert monitor.RAIL_GOOD_RESET_V > monitor.FALLING_HIGH_V + monitor.RISING_SPAN_V
    assert monitor.RAIL_BAD_RESET_V < monitor.FALLING_LOW_V


@pytest.mark.parametrize("trip, release, match", [
    (1.72, 1.75, "above the range"),
    (1.56, 1.59, "below the range"),
    (1.62, 1.71, "above the range"),
])
def test_find_trips_outside_bracket_fails(trip, release, match):
    with pytest.raises(MeasurementError, match=match):
        trips(trip, release)


def test_find_trips_undecided_bod_fails():
    with pytest.raises(MeasurementError, match="undecided"):
        trips(1.6252, 1.6546, bod_volts=0.8)


# ---- the use phase ----------------------------------------------------------------------------

def source_levels(commands):
    levels = {}
    for command in commands:
        m = re.fullmatch(r"alter (Vc\d) dc = (\S+)", command)
        if m:
            levels[m.group(1)] = float(m.group(2))
    return levels


@pytest.mark.parametrize("code, high", [(16, {"Vc4"}), (1, {"Vc0"}), (22, {"Vc1", "Vc2", "Vc4"})])
def test_use_commands_put_the_code_on_code_in(code, high):
    levels = source_levels(monitor.use_commands(125.0, 3.6, code))
    assert set(levels) == set(monitor.CODE_SOURCES)
    for name, volts in levels.items():
        assert volts == (monitor.TRIM_RAIL_V if name in high else 0)


def test_use_commands_conditions():
    commands = monitor.use_commands(-40.0, 3.0, 16)
    assert "option temp=-40.0" in commands
    assert "alter @Vvdda[pulse] = [ 0 3.0 1u 10u 10u 1 2 ]" in commands
    assert "alter Vtrimen dc = 0" in commands


def test_clock_stays_low_through_the_use_phase():
    commands = monitor.use_commands(27.0, 3.3, 16)
    clock = [c for c in commands if c.startswith("alter @Vclk[pulse]")]
    assert len(clock) == 1
    values = clock[0].split("=", 1)[1].strip(" []").split()
    low, delay = spice_number(values[0]), spice_number(values[2])
    t_stop = spice_number(monitor.TRAN.split()[2])
    assert low == 0
    assert delay > t_stop

