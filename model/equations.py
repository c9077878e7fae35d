import math

import numpy as np

RAIL_TRIM_V = 1.62
IO_RAIL_TRIP_V = 2.80
CODE_NOMINAL = 16
CODE_COUNT = 32

# DIVIDER, in units of one res_high_po segment
BOTTOM_UNITS = 120.0
FIXED_TOP_UNITS = 21.5

# I/O DIVIDER, in units of its own segment
IO_BOTTOM_UNITS = 69.5
IO_FIXED_TOP_UNITS = 71.0 + 2.0 / 3.0


def divider_ratio(code, unit_ohm, switch_ohm, bottom_units=BOTTOM_UNITS,
                  fixed_top_units=FIXED_TOP_UNITS):
    """VTAP / VCCD at a trim code: bit k puts 2^k units in series, each closed switch adds its
    on-resistance."""
    check_code(code)
    closed_switches = 5 - bin(code).count("1")
    top_ohm = (fixed_top_units + code) * unit_ohm + closed_switches * switch_ohm
    bottom_ohm = bottom_units * unit_ohm
    return bottom_ohm / (bottom_ohm + top_ohm)


def tap_falling_threshold_v(vref_v, offset_mv):
    """Tap voltage at which the comparator decides brown-out on a falling input."""
    return vref_v + offset_mv * 1e-3


def falling_trip_v(vref_v, ratio, offset_mv):
    """Rail at which the divided rail meets the comparator's falling threshold."""
    if ratio <= 0:
        raise ValueError(f"divider ratio {ratio} is not positive")
    return tap_falling_threshold_v(vref_v, offset_mv) / ratio


def rising_trip_v(vref_v, ratio, offset_mv, hysteresis_tap_mv):
    return falling_trip_v(vref_v, ratio, offset_mv + hysteresis_tap_mv)


def hysteresis_rail_mv(ratio, hysteresis_tap_mv):
    return hysteresis_tap_mv / ratio


def falling_trip_on_curve_v(vref_v, offset_mv, rail_grid_v, ratio_grid, start_v=RAIL_TRIM_V):
    """Falling trip when the ratio depends on the rail (switch resistance): the rail v that
    satisfies v = threshold / ratio(v), by fixed-point iteration on the sampled curve."""
    rails = np.asarray(rail_grid_v, dtype=float)
    ratios = np.asarray(ratio_grid, dtype=float)
    if rails.size < 2 or rails.shape != ratios.shape or np.any(np.diff(rails) <= 0):
        raise ValueError("ratio curve needs two or more points on a rising rail grid")
    rail_v = falling_trip_v(vref_v, float(np.interp(start_v, rails, ratios)), offset_mv)
    for _ in range(20):
        if not rails[0] <= rail_v <= rails[-1]:
            raise ValueError(f"trip {rail_v:.4f} V lies outside the ratio curve "
                             f"({rails[0]:.3f}-{rails[-1]:.3f} V)")
        new_v = falling_trip_v(vref_v, float(np.interp(rail_v, rails, ratios)), offset_mv)
        if abs(new_v - rail_v) < 1e-7:
            return new_v
        rail_v = new_v
    raise ValueError("trip on the ratio curve did not converge")


def untrimmed_error_mv(trip_at_nominal_code_v):
    return (trip_at_nominal_code_v - RAIL_TRIM_V) * 1e3


def trim_code(trips_v, rail_v=RAIL_TRIM_V):
    """Code a trim search chooses: the lowest code whose falling trip is at or above the rail,
    31 when none is. Returns the code and whether it is pinned at an end of the range."""
    if len(trips_v) != CODE_COUNT:
        raise ValueError(f"{len(trips_v)} trips, expected {CODE_COUNT}")
    if any(b <= a for a, b in zip(trips_v, trips_v[1:])):
        raise ValueError("trips do not rise with the code")
    for code, trip_v in enumerate(trips_v):
        if trip_v >= rail_v:
            return code, code in (0, CODE_COUNT - 1)
    return CODE_COUNT - 1, True


# I/O RAIL
# Its comparator shares VREF with the core's and has an offset of its own.

def io_divider_ratio(code, unit_ohm, switch_ohm):
    """VTAP_IO / VDDIO at a trim code, the trim segments and switches at the top as in the core's
    divider."""
    return divider_ratio(code, unit_ohm, switch_ohm, bottom_units=IO_BOTTOM_UNITS,
                         fixed_top_units=IO_FIXED_TOP_UNITS)


def io_falling_trip_on_curve_v(vref_v, io_offset_mv, io_rail_grid_v, io_ratio_grid):
    """Falling VDDIO trip on the I/O divider's ratio-versus-VDDIO curve at one code."""
    return falling_trip_on_curve_v(vref_v, io_offset_mv, io_rail_grid_v, io_ratio_grid,
                                   start_v=IO_RAIL_TRIP_V)


def io_untrimmed_error_mv(io_trip_at_nominal_code_v):
    return (io_trip_at_nominal_code_v - IO_RAIL_TRIP_V) * 1e3


def io_trimmed_error_mv(trips_v, io_trips_v):
    """I/O trip at the code that the core's trim picks from the core's trips, minus 2.80 V."""
    if len(io_trips_v) != CODE_COUNT:
        raise ValueError(f"{len(io_trips_v)} I/O trips, expected {CODE_COUNT}")
    code, _ = trim_code(trips_v)
    return (io_trips_v[code] - IO_RAIL_TRIP_V) * 1e3


def box_drift_ppm_per_c(temps_c, vref_v, reference_v):
    """Box-method drift: the reference's whole spread over the temperature span."""
    temps = np.asarray(temps_c, dtype=float)
    vrefs = np.asarray(vref_v, dtype=float)
    if temps.size < 2 or temps.shape != vrefs.shape:
        raise ValueError("drift needs two or more temperature points")
    span_c = temps.max() - temps.min()
    if span_c <= 0 or reference_v <= 0:
        raise ValueError("drift needs a temperature span and a positive reference")
    return (vrefs.max() - vrefs.min()) / reference_v / span_c * 1e6


# NOISE, an estimate from .noise: ngspice's devices are silent in transient

def rms_noise_v(freq_hz, density_v_per_rthz, bandwidth_hz):
    """RMS of a noise density integrated from the lowest frequency up to the bandwidth."""
    freqs = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density_v_per_rthz, dtype=float)
    if freqs.size < 2 or freqs.shape != density.shape or np.any(np.diff(freqs) <= 0):
        raise ValueError("noise needs a rising frequency grid and one density a point")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density is negative or not finite")
    if not freqs[0] < bandwidth_hz <= freqs[-1]:
        raise ValueError(f"bandwidth {bandwidth_hz} Hz outside the analysis range")
    inside = freqs <= bandwidth_hz
    f = np.append(freqs[inside], bandwidth_hz)
    psd = np.append(density[inside] ** 2, np.interp(bandwidth_hz, freqs, density) ** 2)
    return math.sqrt(float(np.sum(np.diff(f) * (psd[1:] + psd[:-1]) / 2)))


def comparator_noise_v(trip_noise_v, reference_noise_v, ratio):
    """Tap-referred noise of the comparator and divider: the trip's noise brought to the tap,
    less the reference's, the two uncorrelated."""
    tap_v = trip_noise_v * ratio
    if reference_noise_v > tap_v * (1 + 1e-9):
        raise ValueError("reference noise exceeds the whole trip noise")
    return math.sqrt(max(tap_v ** 2 - reference_noise_v ** 2, 0.0))


def decision_flip_probability(distance_mv, noise_mv):
    """Chance that a trim decision a given distance from its boundary reads the wrong way."""
    if noise_mv <= 0:
        raise ValueError("noise must be positive")
    return 0.5 * math.erfc(abs(distance_mv) / (noise_mv * math.sqrt(2)))


def check_code(code):
    if not 0 <= code < CODE_COUNT:
        raise ValueError(f"code {code} outside 0..{CODE_COUNT - 1}")
