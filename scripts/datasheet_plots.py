#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import sys
import tempfile

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

DEFAULT_SPEC = "build/signoff/khatrip/spec"
DEFAULT_OUT = "doc"

# PICTURES
SIZE_IN = (5.0, 3.2)
DPI = 100
FONT_PT = 8

# TRIP WINDOWS: the core trip's 1.62 V ± 30 mV and the I/O trip's 2.75-2.85 V
TRIP_TARGET_V = 1.62
TRIP_WINDOW_V = 0.030
IO_TRIP_TARGET_V = 2.80
IO_TRIP_WINDOW_V = 0.050

# FILES OF THE RUNS
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BANDGAP_LOG = "model_ngspice.log"
FIGURES_LOG = "command.log"
PSRR_CURVE = "psrr_curve.txt"
RAMP_WAVE = "ramp_wave.txt"
STARTUP_CORNER = "tt"

# signoff writes an extracted cell into each run's cells.spice under this line
EXTRACTED_LINE = re.compile(r"(?m)^\* (\w+), extracted by ")
CORE_CELL = "ptat_core"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class SourceError(RuntimeError):
    """A run's file is missing, or holds something other than what its bench writes."""


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as exc:
        raise SourceError(f"cannot read {path}: {exc.strerror or exc}") from exc


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SourceError(f"{where}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise SourceError(f"{where}: not a finite number: {word!r}")
    return value


# READERS

def read_vref_points(path):
    """(temperature in C, VREF in V) from the bandgap run's 'vref_point K TEMP_C VREF_V' lines,
    by rising temperature."""
    points = {}
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "vref_point":
            continue
        where = f"{path}:{count}"
        if len(words) != 4 or not re.fullmatch(r"\d+", words[1]):
            raise SourceError(f"{where}: garbled line: {line.strip()}")
        index = int(words[1])
        temp_c, vref_v = number(words[2], where), number(words[3], where)
        if index in points:
            raise SourceError(f"{where}: point {index} given twice")
        if vref_v <= 0:
            raise SourceError(f"{where}: VREF {vref_v} V was not measured")
        points[index] = (temp_c, vref_v)
    if len(points) < 2:
        raise SourceError(f"{path}: {len(points)} vref_point lines, a curve needs two or more")
    if sorted(points) != list(range(len(points))):
        raise SourceError(f"{path}: vref_point numbers {sorted(points)} have gaps")
    return sorted(points.values())


def read_figures(path):
    """The figures a command bench printed as 'name = number', by name."""
    figures = {}
    for count, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], number(match[2], f"{path}:{count}")
        if figures.get(name, value) != value:
            raise SourceError(f"{path}:{count}: {name} printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise SourceError(f"{path}: no figure {name} (printed: {', '.join(figures) or 'none'})")
    return figures[name]


def read_values(path):
    """The rows of a run's values.csv, as dicts with a float value."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as exc:
        raise SourceError(f"cannot read {path}: {exc.strerror or exc}") from exc
    except csv.Error as exc:
        raise SourceError(f"{path}: {exc}") from exc
    if not rows or rows[0] != VALUES_HEADER:
        raise SourceError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for count, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise SourceError(f"{path}:{count}: {len(cells)} cells, {len(VALUES_HEADER)} expected")
        entry = dict(zip(VALUES_HEADER, cells))
        entry["value"] = number(entry["value"], f"{path}:{count}")
        values.append(entry)
    if not values:
        raise SourceError(f"{path}: no rows")
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by
    lower-case name, since ngspice ignores case."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise SourceError(f"{path} is empty")
    names = lines[0].lower().split()
    if len(names) < 2 or len(set(names)) != len(names) or any(re.fullmatch(r"[-+.\deE]+", n)
                                                                for n in names):
        raise SourceError(f"{path}: no header of column names")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SourceError(f"{path}:{count}: {len(words)} fields, {len(names)} expected")
        rows.append([number(word, f"{path}:{count}") for word in words])
    if len(rows) < 2:
        raise SourceError(f"{path}: {len(rows)} data rows, a curve needs two or more")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise SourceError(f"{path}: the {names[0]} column runs backwards")
    return {name: table[:, k] for k, name in enumerate(names)}


def column(columns, name, path):
    if name not in columns:
        raise SourceError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


# POINTS OF A RUN

@dataclasses.dataclass(frozen=True)
class Point:
    folder: pathlib.Path
    label: str
    corner: str
    temp_c: float
    vdda_v: float
    sample: int = None


def folder_name(label):
    """The folder that signoff gives a point, from the point's name."""
    return re.sub(r"[^\w.+-]", "_", label)


def point_labels(values):
    """Point names of values.csv: 'tt temp=-40 vdd=3.0', and of a statistic 'tt, 3sigma of 4
    samples' stands for its point 'tt'."""
    return {entry["where"].split(",")[0].strip() for entry in values}


def read_point(folder, labels):
    """A command bench's folder names its point in header.spice; a deck's folder is found among
    the points of values.csv. Temperature and VDDA are those that ngspice was given."""
    header = folder / "header.spice"
    deck = header if header.exists() else folder / "run.sp"
    text = read_text(deck)
    if deck == header:
        first = text.split("\n", 1)[0]
        if not first.startswith("* ") or not first[2:].strip():
            raise SourceError(f"{header}: no point name on its first line")
        label = first[2:].strip()
    else:
        named = [one for one in labels if folder_name(one) == folder.name]
        if len(named) != 1:
            raise SourceError(f"{folder}: matches {len(named)} points of values.csv")
        label = named[0]

    temps = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    vdds = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if not temps or not vdds:
        raise SourceError(f"{deck}: no .temp or .param vdd line")
    words = label.split()
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise SourceError(f"{folder}: garbled sample in {label!r}")
        sample = int(words[-1])
    # ngspice takes the last .param of a name
    return Point(folder, label, words[0], number(temps[0], str(deck)), number(vdds[-1], str(deck)),
                 sample)


def bench_points(spec, bench, labels, samples=False):
    """The nominal points of a bench, or its mismatch samples, found by their folders."""
    folders = sorted(p for p in (pathlib.Path(spec) / bench).glob("*") if p.is_dir())
    if not folders:
        raise SourceError(f"no runs of bench {bench} in {spec}")
    points = [point for point in (read_point(f, labels) for f in folders)
              if (point.sample is not None) == samples]
    if not points:
        kind = "mismatch samples" if samples else "nominal runs"
        raise SourceError(f"bench {bench} has no {kind} in {spec}")
    return sorted(points, key=lambda p: (p.corner, p.vdda_v, p.temp_c, p.sample or 0))


def netlist_kind(points):
    """'extracted core' where every run has the drawn core alone extracted, 'N blocks extracted'
    where it has more, 'schematic' where none has."""
    kinds = {frozenset(EXTRACTED_LINE.findall(read_text(p.folder / "cells.spice"))) for p in points}
    if len(kinds) != 1:
        raise SourceError(f"runs of {points[0].folder.parent} differ in their netlists")
    cells = next(iter(kinds))
    if not cells:
        return "schematic"
    if cells == {CORE_CELL}:
        return "extracted core"
    return f"{len(cells)} blocks extracted"


def worst_and_best(curves):
    """Indices of the curves with the lowest and the highest minimum."""
    lows = [float(np.min(c)) for c in curves]
    if not lows:
        raise SourceError("no curves to choose from")
    return int(np.argmin(lows)), int(np.argmax(lows))


def mean_and_3sigma(values):
    """Mean and three sample standard deviations."""
    if len(values) < 2:
        raise SourceError(f"{len(values)} samples, a spread needs two or more")
    data = np.asarray(values, dtype=float)
    return float(np.mean(data)), 3.0 * float(np.std(data, ddof=1))


# DATA OF EACH PICTURE

def bandgap_curves(spec, labels):
    points = bench_points(spec, "model", labels)
    curves = [(p, read_vref_points(p.folder / BANDGAP_LOG)) for p in points]
    return curves, netlist_kind(points)


def trips(spec, labels, falling="falling_v", rising="rising_v"):
    points = bench_points(spec, "monitor", labels)
    found = []
    for p in points:
        path = p.folder / FIGURES_LOG
        figures = read_figures(path)
        found.append((p, figure(figures, falling, path), figures.get(rising)))
    return found, netlist_kind(points)


def io_trips(spec, labels):
    return trips(spec, labels, falling="io_falling_v", rising="io_rising_v")


def untrimmed_errors(spec, labels):
    points = bench_points(spec, "model_mc", labels, samples=True)
    groups = {}
    for p in points:
        path = p.folder / FIGURES_LOG
        where = p.label.rsplit(" sample ", 1)[0]
        groups.setdefault(where, []).append(figure(read_figures(path), "untrimmed_error_mv", path))
    # a corner with a single sample fails here, before any picture is drawn
    for values in groups.values():
        mean_and_3sigma(values)
    return groups, netlist_kind(points)


def io_trim_errors(spec, labels):
    """The I/O trip's error at code 16 and at the code of the core's trim, for each sample."""
    points = bench_points(spec, "model_mc", labels, samples=True)
    before, after = [], []
    for p in points:
        path = p.folder / FIGURES_LOG
        figures = read_figures(path)
        before.append(figure(figures, "io_untrimmed_error_mv", path))
        after.append(figure(figures, "io_trimmed_error_mv", path))
    groups = {"code 16": before, "core's code": after}
    for values in groups.values():
        mean_and_3sigma(values)
    return groups, netlist_kind(points)


def rejections(spec, labels):
    points = bench_points(spec, "psrr", labels)
    curves = []
    for p in points:
        path = p.folder / PSRR_CURVE
        data = read_wrdata(path)
        curves.append((p, column(data, "frequency", path), column(data, "rej_ref", path),
                       column(data, "rej_trip", path)))
    return curves, netlist_kind(points)


def startup_waves(spec, labels):
    points = [p for p in bench_points(spec, "ramp", labels) if p.corner == STARTUP_CORNER]
    if not points:
        raise SourceError(f"bench ramp has no run at {STARTUP_CORNER} in {spec}")
    waves = []
    for p in points:
        path = p.folder / RAMP_WAVE
        data = read_wrdata(path)
        waves.append((p, column(data, "time", path), column(data, "v(vdda_a)", path),
                      column(data, "v(bod_a)", path)))
    return waves, netlist_kind(points)


# DRAWING

def corner_colours(corners):
    palette = plt.get_cmap("tab10").colors
    return {corner: palette[k % len(palette)] for k, corner in enumerate(sorted(set(corners)))}


def new_axes(title):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.set_title(title, fontsize=FONT_PT + 1)
    ax.tick_params(labelsize=FONT_PT)
    ax.grid(True, which="major", alpha=0.3)
    return fig, ax


def finish(fig, ax, **legend):
    ax.legend(fontsize=FONT_PT - 1, **legend)
    fig.tight_layout()
    return fig


def draw_vref(curves, kind):
    fig, ax = new_axes(f"Bandgap VREF, model bench, {kind}")
    colours = corner_colours(p.corner for p, _ in curves)
    for p, points in curves:
        temps, vrefs = zip(*points)
        name = p.corner if p.label == p.corner else p.label
        ax.plot(temps, vrefs, "o-", markersize=3, color=colours[p.corner], label=name)
    ax.set_xlabel("Temperature (°C)", fontsize=FONT_PT)
    ax.set_ylabel("VREF (V)", fontsize=FONT_PT)
    return finish(fig, ax, loc="lower center")


def draw_trips(found, kind, name="Trimmed trip", rail="Rail", target_v=TRIP_TARGET_V,
               window_v=TRIP_WINDOW_V):
    fig, ax = new_axes(f"{name}, monitor bench, {kind}")
    ax.axhspan(target_v - window_v, target_v + window_v, color="0.88")
    colours = corner_colours(p.corner for p, _, _ in found)
    vddas = sorted({p.vdda_v for p, _, _ in found})
    markers = dict(zip(vddas, "osD^v<>"))
    groups = {}
    for p, falling, rising in found:
        groups.setdefault((p.corner, p.vdda_v), []).append((p.temp_c, falling, rising))
    any_rising = False
    for (corner, vdda), rows in groups.items():
        rows.sort()
        temps = [r[0] for r in rows]
        style = dict(color=colours[corner], marker=markers[vdda], markersize=4)
        ax.plot(temps, [r[1] for r in rows], "-", **style)
        if all(r[2] is not None for r in rows):
            ax.plot(temps, [r[2] for r in rows], "--", fillstyle="none", **style)
            any_rising = True
    handles = [Line2D([], [], color=colours[c], label=c) for c in colours]
    handles.append(Line2D([], [], color="0.3", label="falling"))
    if any_rising:
        handles.append(Line2D([], [], color="0.3", linestyle="--", label="rising"))
    handles += [Line2D([], [], color="0.3", marker=markers[v], linestyle="none",
                       label=f"VDDA {v:.1f} V") for v in vddas]
    handles.append(plt.Rectangle((0, 0), 1, 1, color="0.88",
                                 label=f"{target_v:g} V ± {window_v * 1e3:g} mV"))
    ax.set_xlabel("Temperature (°C)", fontsize=FONT_PT)
    ax.set_ylabel(f"{rail} trip (V)", fontsize=FONT_PT)
    low, high = ax.get_ylim()
    ax.set_ylim(low, high + 0.6 * (high - low))
    return finish(fig, ax, handles=handles, loc="upper center", ncol=3)


def draw_histogram(groups, kind):
    fig, ax = new_axes(f"Untrimmed trip error at code 16, model_mc bench, {kind}")
    colours = corner_colours(groups)
    for where, values in groups.items():
        mean, spread = mean_and_3sigma(values)
        ax.hist(values, bins=max(5, min(20, len(values) // 2)), color=colours[where], alpha=0.6,
                label=f"{where}: mean {mean:.1f} mV, 3σ {spread:.1f} mV, {len(values)} samples")
        ax.axvline(mean, color=colours[where], linewidth=1)
        for edge in (mean - spread, mean + spread):
            ax.axvline(edge, color=colours[where], linewidth=1, linestyle="--")
    ax.set_xlabel("Untrimmed trip minus 1.62 V (mV)", fontsize=FONT_PT)
    ax.set_ylabel("Samples", fontsize=FONT_PT)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    low, high = ax.get_ylim()
    ax.set_ylim(low, high * 1.3)
    return finish(fig, ax, loc="upper left")


def draw_io_trips(found, kind):
    return draw_trips(found, kind, name="I/O trip with the core's code", rail="VDDIO",
                      target_v=IO_TRIP_TARGET_V, window_v=IO_TRIP_WINDOW_V)


def draw_io_histogram(groups, kind):
    fig, ax = new_axes(f"I/O trip minus 2.80 V, model_mc bench, {kind}")
    colours = dict(zip(groups, ("tab:gray", "tab:blue")))
    bins = np.histogram_bin_edges(np.concatenate([np.asarray(v) for v in groups.values()]),
                                  bins=20)
    for where, values in groups.items():
        mean, spread = mean_and_3sigma(values)
        ax.hist(values, bins=bins, color=colours[where], alpha=0.6,
                label=f"{where}: mean {mean:.1f} mV, 3σ {spread:.1f} mV, {len(values)} samples")
    for edge in (-IO_TRIP_WINDOW_V * 1e3, IO_TRIP_WINDOW_V * 1e3):
        ax.axvline(edge, color="0.3", linewidth=1, linestyle=":")
    ax.set_xlabel("I/O trip minus 2.80 V (mV); dotted: the 2.75-2.85 V row", fontsize=FONT_PT)
    ax.set_ylabel("Samples", fontsize=FONT_PT)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    low, high = ax.get_ylim()
    ax.set_ylim(low, high * 1.3)
    return finish(fig, ax, loc="upper left")


def draw_rejection(curves, kind):
    fig, ax = new_axes(f"Supply rejection, psrr bench, {kind}")
    drawn = set()
    for name, index, colour in (("VDDA to VREF", 2, "tab:blue"), ("VDDA to trip", 3, "tab:red")):
        worst, best = worst_and_best([c[index] for c in curves])
        for which, k, style in (("worst", worst, "-"), ("best", best, "--")):
            if (index, k) in drawn:
                continue
            drawn.add((index, k))
            p = curves[k][0]
            tag = which if worst != best else "only"
            ax.semilogx(curves[k][1], curves[k][index], style, color=colour,
                        label=f"{name}, {tag} ({p.corner}, {p.temp_c:g} °C)")
    ax.set_xlabel("Frequency (Hz)", fontsize=FONT_PT)
    ax.set_ylabel("Rejection (dB)", fontsize=FONT_PT)
    return finish(fig, ax, loc="upper right")


def draw_startup(waves, kind):
    fig, ax = new_axes(f"Power-up, ramp bench at {STARTUP_CORNER}, {kind}")
    palette = plt.get_cmap("tab10").colors
    for k, (p, time, vdda, bod) in enumerate(waves):
        colour = palette[k % len(palette)]
        ax.plot(time * 1e6, vdda, "--", color=colour, linewidth=1,
                label=f"VDDA, {p.temp_c:g} °C")
        ax.plot(time * 1e6, bod, "-", color=colour, linewidth=1.2, label=f"BOD, {p.temp_c:g} °C")
    ax.set_xlabel("Time (µs)", fontsize=FONT_PT)
    ax.set_ylabel("Voltage (V)", fontsize=FONT_PT)
    return finish(fig, ax, loc="center right", ncol=1)


# PICTURE SET

PICTURES = (
    ("vref_temperature.png", bandgap_curves, draw_vref),
    ("trip_temperature.png", trips, draw_trips),
    ("untrimmed_histogram.png", untrimmed_errors, draw_histogram),
    ("io_trip_temperature.png", io_trips, draw_io_trips),
    ("io_trim_histogram.png", io_trim_errors, draw_io_histogram),
    ("rejection.png", rejections, draw_rejection),
    ("startup.png", startup_waves, draw_startup),
)


def make_pictures(spec, out):
    """Every source is read before any picture is drawn, and the pictures replace the old ones
    only once all are drawn."""
    spec, out = pathlib.Path(spec), pathlib.Path(out)
    labels = point_labels(read_values(spec / "values.csv"))
    data = [(name, read(spec, labels), draw) for name, read, draw in PICTURES]
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet_plots.") as scratch:
        for name, (found, kind), draw in data:
            fig = draw(found, kind)
            fig.savefig(pathlib.Path(scratch) / name, dpi=DPI)
            plt.close(fig)
        for name, _, _ in data:
            os.replace(pathlib.Path(scratch) / name, out / name)
    return [out / name for name, _, _ in data]


def main(argv):
    parser = argparse.ArgumentParser(description="the datasheet's curves from a signoff run")
    parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC, help="the run's spec folder")
    parser.add_argument("out", nargs="?", default=DEFAULT_OUT, help="folder for the PNGs")
    args = parser.parse_args(argv)
    plt.rcParams["font.size"] = FONT_PT
    try:
        written = make_pictures(args.spec, args.out)
    except SourceError as exc:
        print(f"datasheet_plots: {exc}; no picture written", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
