import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import (MeasurementError, NgspiceSession, check_output,  # noqa: E402
                     find_thresholds, logic_level, point_lines)
from model import equations as eq  # noqa: E402

BENCHES = ROOT / "benches"

# BANDGAP TEMPERATURE CURVE
CURVE_TEMPS_C = tuple(float(t) for t in np.linspace(-40.0, 125.0, 12))
VREF_SANE_V = (1.0, 1.6)

# DIVIDER
# wide enough that an untrimmed trip far outside the trim's reach is still a figure
RAIL_FROM_V = 1.30
RAIL_TO_V = 2.30
RAIL_STEP_V = 0.01               # the ratio is smooth: a grid twice as fine moves it 4e-6

# I/O DIVIDER
# Every code's trip must lie on the curve. The grid is the core's scaled by 2.80 / 1.625, so an
# untrimmed I/O trip far outside the trim's reach is still a figure, as the core's is.
IO_RAIL_FROM_V = 2.25
IO_RAIL_TO_V = 4.00
IO_RAIL_STEP_V = 0.025           # likewise: a 30 mV grid moves it 2.4e-6

# DECISIONS, AS IN THE MONITOR BENCH
TRAN = "tran 20n 2m 0 100n"
STARTUP_S = 40e-6
DECISION_RESET_S = 4e-6
DECISION_SETTLE_S = 8e-6
RAIL_GOOD_RESET_V = 2.30
RAIL_BAD_RESET_V = 1.30
TAP_GOOD_RESET_ABOVE_VREF_V = 0.25   # resets follow the VREF read, so a shifted reference
TAP_BAD_RESET_BELOW_VREF_V = 0.13    # still gets a good and a bad reset (1.95 and 1.45 V rail at tt)
RAIL_RESOLUTION_V = 0.4e-3
TAP_BRACKET_V = 0.08
TAP_HYSTERESIS_SPAN_V = 0.06
TAP_RESOLUTION_V = 0.3e-3
# VREF is read again only after the taps have rested at the good reset, because a flip of the
# comparators kicks it by up to 1.5 mV for ~12 us (both flipping, tt, comparators extracted).
VREF_QUIET_S = 24e-6
# The I/O rail's search spans 1.6 V, so at 0.4 mV it takes as many decisions as the core's, and it
# reaches the I/O trip of a reference as far off as the core's search does.
IO_RAIL_GOOD_RESET_V = 4.00
IO_RAIL_BAD_RESET_V = 2.40

# NOISE, an estimate: ngspice's devices are silent in transient
RAIL_BALANCE_SPAN_V = 0.015       # either side of the model's trip
RAIL_BALANCE_STEP_V = 0.1e-3
RAIL_BALANCE_COARSE_STEP_V = 1e-3
NOISE_PER_DECADE = 10
NOISE_F_LOW_HZ = 1.0
NOISE_F_HIGH_HZ = 100e6
DECISION_DISTANCE_MV = 1.0

# CODES RECORDED BESIDE CODE 16
RECORD_CODES = (9, 22)

BATCH_TIMEOUT_S = 900


class Context:
    def __init__(self, run_dir, log):
        self.run_dir = run_dir
        self.log = log

    def deck(self, template, fields):
        text = (BENCHES / template).read_text()
        fields = dict(fields, HEADER=env("SIGNOFF_HEADER"), NETLIST=env("SIGNOFF_NETLIST"),
                      ROOT=str(ROOT), PDK_ROOT=env("PDK_ROOT"))
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z_]+@", text):
            raise MeasurementError(f"{template} has an unfilled field")
        path = self.run_dir / template.replace(".sp", "_run.sp")
        path.write_text(text)
        return path

    def batch(self, deck):
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.run_dir,
                                  capture_output=True, text=True, timeout=BATCH_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise MeasurementError(f"{deck.name} ran past {BATCH_TIMEOUT_S} s") from exc
        text = done.stdout + done.stderr
        self.log.write(f"==== {deck.name}\n{text}")
        if done.returncode != 0:
            raise MeasurementError(f"{deck.name}: ngspice exited with {done.returncode}")
        check_output(text)
        return text

    def session(self, deck):
        session = NgspiceSession(cwd=self.run_dir, log=self.log)
        session.send([f"source {deck}", "set num_threads=1"])
        return session


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# PARSERS

def vref_curve(text, temps_c):
    """VREF at each temperature of the bandgap deck, in the deck's order."""
    rows = point_lines(text, "vref_point", 3)
    if [int(r[0]) for r in rows] != list(range(len(temps_c))):
        raise MeasurementError("bandgap points missing or out of order")
    vrefs = []
    for (_, temp_c, vref_v), want_c in zip(rows, temps_c):
        if abs(temp_c - want_c) > 1e-6:
            raise MeasurementError(f"bandgap point at {temp_c} C, expected {want_c} C")
        if not VREF_SANE_V[0] < vref_v < VREF_SANE_V[1]:
            raise MeasurementError(f"VREF {vref_v} V at {temp_c} C did not settle")
        vrefs.append(vref_v)
    return vrefs


def ratio_table(text, rail_grid_v, tag="ratio_point"):
    """Divider ratio at each code (rows) and rail (columns) from a divider deck."""
    rows = point_lines(text, tag, 3)
    table = np.full((eq.CODE_COUNT, len(rail_grid_v)), np.nan)
    for code, rail_v, ratio in rows:
        k = int(round(code))
        hits = np.flatnonzero(np.abs(np.asarray(rail_grid_v) - rail_v) < 1e-4)
        if k != code or not 0 <= k < eq.CODE_COUNT or hits.size != 1:
            raise MeasurementError(f"ratio point off the grid: code {code}, rail {rail_v}")
        if not 0 < ratio < 1:
            raise MeasurementError(f"ratio {ratio} at code {k} is not a divider's")
        table[k, hits[0]] = ratio
    if np.isnan(table).any():
        raise MeasurementError("ratio points missing")
    return table


def noise_spectra(text):
    """Rail-referred density at the comparator's first stage, its gain from the rail, and the
    reference's own density, on one frequency grid."""
    rail = point_lines(text, "rail_noise_point", 4)
    vref = point_lines(text, "vref_noise_point", 3)
    if [int(r[0]) for r in rail] != list(range(len(rail))) or len(vref) != len(rail):
        raise MeasurementError("noise points missing or out of order")
    freqs = np.array([r[1] for r in rail])
    if np.any(np.abs(np.array([r[1] for r in vref]) - freqs) > 1e-6 * freqs):
        raise MeasurementError("the two noise runs have different frequencies")
    rail_in = np.array([r[2] for r in rail])
    gain = np.array([r[3] for r in rail]) / np.where(rail_in > 0, rail_in, np.nan)
    vref_out = np.array([r[2] for r in vref])
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(vref_out))):
        raise MeasurementError("noise density zero or not finite")
    return freqs, rail_in, gain, vref_out


def bandwidth_hz(freqs, gain):
    """First frequency where the gain falls 3 dB below its low-frequency value."""
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("no -3 dB point inside the noise analysis")
    k = below[0]
    return float(np.interp(-gain[0] / np.sqrt(2), [-gain[k - 1], -gain[k]],
                           [freqs[k - 1], freqs[k]]))


# BLOCK RUNS

def rail_grid(from_v=RAIL_FROM_V, to_v=RAIL_TO_V, step_v=RAIL_STEP_V):
    count = int(round((to_v - from_v) / step_v)) + 1
    return np.round(np.linspace(from_v, to_v, count), 6)


def run_bandgap(ctx, temps_c):
    lines = "\n".join(f"let temps[{k}] = {t:g}" for k, t in enumerate(temps_c))
    deck = ctx.deck("model_bandgap.sp", {"POINTS": len(temps_c), "TEMPS": lines})
    return vref_curve(ctx.batch(deck), temps_c)


def run_divider(ctx):
    deck = ctx.deck("model_divider.sp", {"RAIL_FROM": RAIL_FROM_V, "RAIL_TO": RAIL_TO_V,
                                         "RAIL_STEP": RAIL_STEP_V})
    grid = rail_grid()
    return grid, ratio_table(ctx.batch(deck), grid)


def run_io_divider(ctx):
    deck = ctx.deck("model_io_divider.sp", {"IO_RAIL_FROM": IO_RAIL_FROM_V,
                                            "IO_RAIL_TO": IO_RAIL_TO_V,
                                            "IO_RAIL_STEP": IO_RAIL_STEP_V})
    grid = rail_grid(IO_RAIL_FROM_V, IO_RAIL_TO_V, IO_RAIL_STEP_V)
    return grid, ratio_table(ctx.batch(deck), grid, tag="io_ratio_point")


class Decisions:
    """A transient in stretches: each source stepped from its reset level to a level, then one
    output read for each source."""

    def __init__(self, session, sources, outputs):
        self.s = session
        self.sources = sources
        self.outputs = outputs
        self.t = 0.0

    def start(self, supply_v):
        self.t = self.s.run_to(STARTUP_S, first=TRAN)
        if logic_level(self.s.last("v(RDY)"), supply_v) != 1:
            raise MeasurementError("RDY low after start-up")

    def wait(self, seconds):
        self.t = self.s.run_to(self.t + seconds)

    def set(self, levels_v):
        self.s.send([f"alter {source} dc = {v:.6f}"
                     for source, v in zip(self.sources, levels_v) if v is not None])

    def good_after(self, resets_v, levels_v, supply_v):
        """Whether each output reads low (good). A source without a level stays at its
        reset."""
        self.set(resets_v)
        self.wait(DECISION_RESET_S)
        self.set(levels_v)
        self.wait(DECISION_SETTLE_S)
        return [logic_level(self.s.last(f"v({out})"), supply_v) == 0 for out in self.outputs]


def run_comparator(ctx, vccd_v):
    """Falling threshold at each tap minus VREF and the tap-referred hysteresis, in mV, of the
    core's comparator and the I/O one, both taps bisected in the same decisions."""
    session = ctx.session(ctx.deck("model_comparator.sp", {}))
    try:
        dec = Decisions(session, ("Vtap", "Vtapio"), ("BOD", "BOD_IO"))
        dec.set((1.45, 1.45))
        dec.start(vccd_v)
        vref_v = session.last("v(VREF)")
        good_reset = vref_v + TAP_GOOD_RESET_ABOVE_VREF_V
        bad_reset = vref_v - TAP_BAD_RESET_BELOW_VREF_V
        bracket = (vref_v - TAP_BRACKET_V, vref_v + TAP_BRACKET_V)
        falling, io_falling = find_thresholds(
            lambda levels: dec.good_after((good_reset, good_reset), levels, vccd_v),
            [bracket, bracket], TAP_RESOLUTION_V, check_ends=False)
        rising, io_rising = find_thresholds(
            lambda levels: dec.good_after((bad_reset, bad_reset), levels, vccd_v),
            [(falling, falling + TAP_HYSTERESIS_SPAN_V),
             (io_falling, io_falling + TAP_HYSTERESIS_SPAN_V)], TAP_RESOLUTION_V,
            check_ends=False)
        dec.set((good_reset, good_reset))
        dec.wait(VREF_QUIET_S)
        vref_end_v = session.last("v(VREF)")
    finally:
        session.close()
    vref_mean = 0.5 * (vref_v + vref_end_v)
    return ((falling - vref_mean) * 1e3, (rising - falling) * 1e3,
            (io_falling - vref_mean) * 1e3, (io_rising - io_falling) * 1e3, vref_mean)


def run_monitor(ctx):
    """Falling trips of the whole monitor at code 16, the rail and the I/O rail bisected in the
    same decisions."""
    session = ctx.session(ctx.deck("model_monitor.sp", {}))
    resets = (RAIL_GOOD_RESET_V, IO_RAIL_GOOD_RESET_V)

    def decide(levels):
        rail_v = resets[0] if levels[0] is None else levels[0]
        return dec.good_after(resets, levels, rail_v)

    try:
        dec = Decisions(session, ("Vrail", "Vvddio"), ("BOD", "BOD_IO"))
        dec.start(1.80)
        falling, io_falling = find_thresholds(
            decide, [(RAIL_BAD_RESET_V, RAIL_GOOD_RESET_V),
                     (IO_RAIL_BAD_RESET_V, IO_RAIL_GOOD_RESET_V)], RAIL_RESOLUTION_V,
            check_ends=False)
    finally:
        session.close()
    return falling, io_falling


def run_noise(ctx, ratio, trip_v):
    """Rail-referred trip noise, the comparator's and the reference's at the tap, and the
    bandwidth of the comparator's first stage."""
    deck = ctx.deck("model_noise.sp", {
        "RAIL_HIGH": round(trip_v + RAIL_BALANCE_SPAN_V, 4),
        "RAIL_LOW": round(trip_v - RAIL_BALANCE_SPAN_V, 4),
        "RAIL_STEP": RAIL_BALANCE_STEP_V, "RAIL_COARSE_STEP": RAIL_BALANCE_COARSE_STEP_V,
        "PER_DECADE": NOISE_PER_DECADE,
        "F_LOW": NOISE_F_LOW_HZ, "F_HIGH": NOISE_F_HIGH_HZ})
    freqs, rail_in, gain, vref_out = noise_spectra(ctx.batch(deck))
    band = bandwidth_hz(freqs, gain)
    trip_v = eq.rms_noise_v(freqs, rail_in, band)
    reference_tap_v = eq.rms_noise_v(freqs, vref_out, band)
    comparator_tap_v = eq.comparator_noise_v(trip_v, reference_tap_v, ratio)
    return trip_v, comparator_tap_v, reference_tap_v, band


# THE MODEL AT ONE CORNER

def model_trips(vref_v, offset_mv, grid, ratios):
    return [eq.falling_trip_on_curve_v(vref_v, offset_mv, grid, ratios[c])
            for c in range(eq.CODE_COUNT)]


def model_io_trips(vref_v, io_offset_mv, io_grid, io_ratios):
    return [eq.io_falling_trip_on_curve_v(vref_v, io_offset_mv, io_grid, io_ratios[c])
            for c in range(eq.CODE_COUNT)]


def corner(ctx, temp_c, vccd_v, mismatch):
    temps = [temp_c] if mismatch else [temp_c] + [t for t in CURVE_TEMPS_C if t != temp_c]
    vrefs = run_bandgap(ctx, temps)
    vref_v = vrefs[0]
    grid, ratios = run_divider(ctx)
    io_grid, io_ratios = run_io_divider(ctx)
    offset_mv, hyst_tap_mv, io_offset_mv, io_hyst_tap_mv, vref_cmp_v = run_comparator(ctx, vccd_v)

    trips = model_trips(vref_v, offset_mv, grid, ratios)
    trip16 = trips[eq.CODE_NOMINAL]
    ratio16 = float(np.interp(trip16, grid, ratios[eq.CODE_NOMINAL]))
    figures = {
        "untrimmed_error_mv": round(eq.untrimmed_error_mv(trip16), 3),
        "trip16_v": round(trip16, 5),
        "vref_v": round(vref_v, 5),
        "offset_mv": round(offset_mv, 3),
        "hyst_mv": round(eq.hysteresis_rail_mv(ratio16, hyst_tap_mv), 2),
        "ratio16": round(ratio16, 6),
    }
    code, pinned = eq.trim_code(trips)
    figures["code"] = code
    figures["pinned"] = int(pinned)

    io_trips = model_io_trips(vref_v, io_offset_mv, io_grid, io_ratios)
    io_trip16 = io_trips[eq.CODE_NOMINAL]
    io_ratio16 = float(np.interp(io_trip16, io_grid, io_ratios[eq.CODE_NOMINAL]))
    figures["io_trip16_v"] = round(io_trip16, 5)
    figures["io_offset_mv"] = round(io_offset_mv, 3)
    figures["io_hyst_mv"] = round(eq.hysteresis_rail_mv(io_ratio16, io_hyst_tap_mv), 2)
    figures["io_ratio16"] = round(io_ratio16, 6)
    figures["io_untrimmed_error_mv"] = round(eq.io_untrimmed_error_mv(io_trip16), 3)
    figures["io_trimmed_error_mv"] = round(eq.io_trimmed_error_mv(trips, io_trips), 3)
    for k in RECORD_CODES:
        figures[f"trip{k}_v"] = round(trips[k], 5)
        figures[f"io_trip{k}_v"] = round(io_trips[k], 5)
    print(f"comparator run: VREF {vref_cmp_v:.5f} V (bandgap run {vref_v:.5f} V)",
          file=sys.stderr)
    if not mismatch:
        order = np.argsort(temps)
        curve_t = np.asarray(temps)[order]
        curve_v = np.asarray(vrefs)[order]
        for t, v in zip(curve_t, curve_v):
            print(f"vref {t:7.2f} C {v:.5f} V", file=sys.stderr)
        figures["drift_ppm_per_c"] = round(eq.box_drift_ppm_per_c(
            curve_t, curve_v, float(np.interp(27.0, curve_t, curve_v))), 2)
        trip_v, comparator_v, reference_v, band_hz = run_noise(ctx, ratio16, trip16)
        figures["noise_trip_uv_rms"] = round(trip_v * 1e6, 1)
        figures["noise_comparator_uv_rms"] = round(comparator_v * 1e6, 1)
        figures["noise_reference_uv_rms"] = round(reference_v * 1e6, 1)
        figures["noise_bandwidth_khz"] = round(band_hz * 1e-3, 2)
        figures["noise_flip_at_1mv"] = float(
            f"{eq.decision_flip_probability(DECISION_DISTANCE_MV, trip_v * 1e3):.3g}")
        transistor, io_transistor = run_monitor(ctx)
        figures["transistor_trip16_v"] = round(transistor, 5)
        figures["trip_error_mv"] = round((trip16 - transistor) * 1e3, 3)
        figures["io_transistor_trip16_v"] = round(io_transistor, 5)
        figures["io_trip_error_mv"] = round((io_trip16 - io_transistor) * 1e3, 3)
    return figures


def main(argv):
    mismatch = "--mismatch" in argv
    try:
        run_dir = pathlib.Path(env("SIGNOFF_DIR"))
        temp_c = float(env("SIGNOFF_TEMP"))
        vccd_v = float(env("SIGNOFF_VCCD"))
        with open(run_dir / "model_ngspice.log", "w") as log:
            figures = corner(Context(run_dir, log), temp_c, vccd_v, mismatch)
    except (MeasurementError, ValueError) as exc:
        print(f"model: not measured: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
