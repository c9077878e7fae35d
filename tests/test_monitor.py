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


class Channel:
    """An ideal comparator with hysteresis on one rail."""

    def __init__(self, trip, release, level):
        self.trip = trip
        self.release = release
        self.level = level
        self.tripped = False
        self.levels = []

    def set(self, volts):
        self.level = volts
        self.levels.append(volts)
        if volts < self.trip:
            self.tripped = True
        elif volts > self.release:
            self.tripped = False


class Comparator:
    """A session standing in for ngspice: the rail's and the I/O rail's comparators."""

    def __init__(self, trip, release, io_trip=2.8012, io_release=2.8503, bod_volts=None):
        self.core = Channel(trip, release, 1.8)
        self.io = Channel(io_trip, io_release, 3.3)
        self.bod_volts = bod_volts
        self.levels = self.core.levels

    def send(self, commands):
        for command in commands:
            m = re.fullmatch(r"alter (Vrail|Vio) dc = (\S+)", command)
            if m:
                (self.core if m.group(1) == "Vrail" else self.io).set(float(m.group(2)))
        return ""

    def run_to(self, t_stop, first=None):
        return t_stop

    def last(self, vector):
        channel = {"v(bod)": self.core, "v(bod_io)": self.io}[vector.lower()]
        if self.bod_volts is not None:
            return self.bod_volts
        return self.core.level if channel.tripped else 0.0


def trips(trip, release, **kwargs):
    comparator = Comparator(trip, release, **kwargs)
    return monitor.find_trips(monitor.Monitor(comparator)), comparator


# ---- the trip and release searches --------------------------------------------------------

def test_find_trips_known_answer():
    (falling, rising, io_falling, io_rising), comparator = trips(
        1.6252, 1.6546, io_trip=2.7934, io_release=2.8447)
    assert falling == pytest.approx(1.6252, abs=0.15e-3)
    assert rising == pytest.approx(1.6546, abs=0.15e-3)
    assert (rising - falling) * 1e3 == pytest.approx(29.4, abs=0.3)
    assert io_falling == pytest.approx(2.7934, abs=0.2e-3)
    assert io_rising == pytest.approx(2.8447, abs=0.2e-3)
    assert len(comparator.levels) == 2 * (9 + 8)  # reset and level per decision
    assert len(comparator.io.levels) == 2 * (9 + 8)


def test_find_trips_keeps_the_rails_apart():
    # an I/O trip at its bracket's top and a core trip at its bottom, and the other way round
    (falling, _, io_falling, _), _ = trips(1.5912, 1.6115, io_trip=2.8931, io_release=2.9512)
    assert (falling, io_falling) == pytest.approx((1.5912, 2.8931), abs=0.2e-3)
    (falling, _, io_falling, _), _ = trips(1.6493, 1.6891, io_trip=2.7087, io_release=2.7512)
    assert (falling, io_falling) == pytest.approx((1.6493, 2.7087), abs=0.2e-3)


@pytest.mark.parametrize("io_trip, io_release, match", [
    (2.95, 2.99, "threshold 1 above the range"),
    (2.65, 2.70, "threshold 1 below the range"),
    (2.80, 2.905, "threshold 1 above the range"),
])
def test_find_trips_io_outside_bracket_fails(io_trip, io_release, match):
    with pytest.raises(MeasurementError, match=match):
        trips(1.6252, 1.6546, io_trip=io_trip, io_release=io_release)


def test_io_ratio_error_sign_and_scale():
    assert monitor.io_ratio_error_mv(1.625, 2.80) == pytest.approx(0.0, abs=1e-9)
    assert monitor.io_ratio_error_mv(1.625, 2.803) == pytest.approx(3.0)
    assert monitor.io_ratio_error_mv(1.630, 2.80) == pytest.approx(-2.80 / 1.625 * 5.0)


@pytest.mark.parametrize("argv, code", [([], None), (["--code", "9"], 9), (["--code", "22"], 22)])
def test_forced_code(argv, code):
    assert monitor.forced_code(argv) == code


@pytest.mark.parametrize("argv", [["--code"], ["--code", "32"], ["--code", "nine"], ["9"]])
def test_forced_code_garbled_fails(argv):
    with pytest.raises(MeasurementError):
        monitor.forced_code(argv)


@pytest.mark.parametrize("trip, release", [
    (1.6252, 1.6546), (1.6232, 1.6527), (1.6188, 1.6480), (1.5912, 1.6115), (1.6493, 1.6891)])
def test_find_trips_same_as_full_span(trip, release):
    (falling, rising, _, _), _ = trips(trip, release)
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
    project = tomllib.loads((ROOT / "signoff" / "khatrip.toml").read_text())
    own = {row["name"]: row for row in project["spec"]}
    assert monitor.IO_FALLING_LOW_V < own["io_trip"]["min"] - 0.01
    assert monitor.IO_FALLING_HIGH_V > own["io_trip"]["max"] + 0.01
    assert monitor.IO_RISING_SPAN_V * 1e3 > own["io_hysteresis"]["max"] + 10
    assert monitor.IO_GOOD_RESET_V > monitor.IO_FALLING_HIGH_V + monitor.IO_RISING_SPAN_V
    assert monitor.IO_BAD_RESET_V < monitor.IO_FALLING_LOW_V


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



# ---- the rail profile -------------------------------------------------------------------------

def profile_states(trip, release, io_trip, io_release):
    core = Channel(trip, release, 1.8)
    io = Channel(io_trip, io_release, 3.3)
    states = []
    for _, level, io_level, _, _ in monitor.PROFILE:
        core.set(level)
        io.set(io_level)
        states.append((int(core.tripped), int(io.tripped)))
    return states


@pytest.mark.parametrize("trip, hyst", [(1.59, 0.020), (1.59, 0.040), (1.65, 0.020), (1.65, 0.040)])
@pytest.mark.parametrize("io_trip, io_hyst", [(2.75, 0.035), (2.75, 0.070), (2.85, 0.035),
                                              (2.85, 0.070)])
def test_profile_has_one_answer_at_every_allowed_trip(trip, hyst, io_trip, io_hyst):
    expected = [(row[3], row[4]) for row in monitor.PROFILE]
    assert profile_states(trip, trip + hyst, io_trip, io_trip + io_hyst) == expected


def test_profile_crosses_each_rail_alone():
    changes = set()
    previous = (0, 0)
    for row in monitor.PROFILE:
        state = (row[3], row[4])
        changes.add(tuple(a != b for a, b in zip(state, previous)))
        previous = state
    assert (True, False) in changes and (False, True) in changes
