"""Datasheet plots"""

import argparse
import csv
import math
import re
import statistics
import sys
from array import array
from pathlib import Path

from flomant.figures import parse

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("error", "conversion", "loop", "offset")
ERROR_LIMIT_PCT = 2.5
OFFSET_LIMIT_MV = 2.0
OFFSET_SAMPLES = 30
VAR = 0.3
MODEL_COLUMNS = ("cx_pf", "exponent", "mantissa", "ovf", "unf", "clocks", "error_pct")
LOOP_CONFIGURATIONS = ("reset", "sample", "convert", "hold")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# Bench runs on the error plot, with the corners at which each is run
ERROR_BENCHES = (("conv_1p5", CORNERS), ("conv_0p3", ("tt",)), ("conv_6p0", ("tt",)), ("conv_8p0", ("tt",)))


class PlotError(Exception):
    """A run or a figure that a plot needs is missing or garbled."""


def progress(text: str):
    print(f"plots: {text}", flush=True)


# Run folders and their figures

def run_folder(root: Path, bench: str, run: str) -> Path:
    folder = root / "spec" / bench / run
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def bench_figures(folder: Path, names) -> dict:
    """Figures of a run, from the deck's log and then its post-script's, whose values win, or from a command's log."""
    path = folder / "run.log"
    if not path.is_file():
        path = folder / "command.log"
    if not path.is_file():
        raise PlotError(f"no run.log or command.log in {folder}")
    text = path.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    try:
        figures = parse(text, names)
    except ValueError as error:
        raise PlotError(f"{folder}: {error}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PlotError(f"{folder}: {name} is {value}")
    return figures


def sensor_folder(folder: Path) -> Path:
    """The folder of a run's sensor conversion, which the split conversion benches keep under sensor/."""
    split = folder / "sensor"
    return split if split.is_dir() else folder


def deck_capacitance_pf(folder: Path) -> float:
    """Sensor capacitance from the .param cx line of the run's deck."""
    path = sensor_folder(folder) / "run.sp"
    if not path.is_file():
        raise PlotError(f"no run.sp in {folder}")
    match = re.search(r"^\.param\s+cx\s*=\s*([0-9.eE+-]+)p\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no .param cx in picofarads")
    return float(match.group(1))


def netlist_label(folder: Path) -> str:
    """Say whether a run simulated the integrator core's extraction or its schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"no cells.spice in {folder}")
    extracted = re.search(r"^\* integrator, extracted", path.read_text(), re.MULTILINE)
    return "extracted core" if extracted else "schematic core"


# Model sweep

def read_model_sweep(path: Path) -> list:
    """Rows of model_sweep.csv as dicts of floats, in order of Cx."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(name.strip() for name in rows[0]) != MODEL_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")

    sweep = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(MODEL_COLUMNS):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, not {len(MODEL_COLUMNS)}")
        try:
            values = {name: float(text) for name, text in zip(MODEL_COLUMNS, row)}
        except ValueError:
            raise PlotError(f"{path}, line {number}: garbled value in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise PlotError(f"{path}, line {number}: value that is not finite in {','.join(row)}")
        if values["cx_pf"] <= 0 or values["error_pct"] < 0:
            raise PlotError(f"{path}, line {number}: Cx or error out of range in {','.join(row)}")
        sweep.append(values)

    if len(sweep) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    sweep.sort(key=lambda values: values["cx_pf"])
    if sweep[0]["cx_pf"] > 0.25 * 1.001 or sweep[-1]["cx_pf"] < 8 * 0.999:
        raise PlotError(f"{path}: sweep covers {sweep[0]['cx_pf']:g} to {sweep[-1]['cx_pf']:g} pF, not 0.25 to 8 pF")
    return sweep


# Waveforms written by ngspice

def read_raw(path: Path) -> dict:
    """Vectors of a binary ngspice raw file with one real plot, by lower-case name."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PlotError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")

    def field(name):
        match = re.search(rf"^{name}:\s*(.*)$", header, re.MULTILINE)
        if not match:
            raise PlotError(f"{path}: no {name} in the header")
        return match.group(1).strip()

    if field("Flags").split()[0] != "real":
        raise PlotError(f"{path}: plot is not real")
    try:
        count = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError:
        raise PlotError(f"{path}: garbled variable or point count") from None
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)
    if count < 2 or points < 2 or len(names) != count:
        raise PlotError(f"{path}: {len(names)} variable names for {count} variables, {points} points")

    size = count * points * 8
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < size:
        raise PlotError(f"{path}: {len(body)} data bytes, {size} expected")
    values = array("d")
    values.frombytes(body[:size])
    if sys.byteorder != "little":
        values.byteswap()

    vectors = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        vectors[key] = values[index::count].tolist()
    return vectors


def edges(time, values, level: float, rising: bool) -> list:
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment: float) -> float:
    """Linear interpolation of values at one moment inside the time span."""
    if not time[0] <= moment <= time[-1]:
        raise PlotError(f"{moment:g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def last_conversion(wave: dict) -> dict:
    """State boundaries, levels and trips of the last complete conversion in a waveform."""
    needed = ("time", "xdut.out", "pd", "vcm_chg", "xdut.az", "conv", "done", "cmp")
    missing = [name for name in needed if name not in wave]
    if missing:
        raise PlotError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    supply = max(wave["pd"])
    if supply < 1.0:
        raise PlotError(f"power-down never rises above {supply:.3f} V, so the logic level is unknown")
    half = supply / 2

    def first(name, rising, after):
        for moment in edges(time, wave[name], half, rising):
            if after < moment:
                return moment
        raise PlotError(f"no {'rise' if rising else 'fall'} of {name} after {after * 1e6:.2f} us")

    done = edges(time, wave["done"], half, rising=True)
    wakes = [moment for moment in edges(time, wave["pd"], half, rising=False) if done and moment < done[-1]]
    if not wakes:
        raise PlotError("no conversion runs from a power-down release to DONE")
    wake = wakes[-1]
    reset = first("vcm_chg", False, wake)
    sample = first("xdut.az", False, reset)
    convert = first("conv", True, sample)
    finish = first("done", True, convert)
    idle = first("done", False, finish)

    # Take the last comparator rise before CONVERT and the last fall before DONE as
    # the trips. The comparator leaves auto-zero in either state, and a spurious flip
    # of its output register can add falls in CONVERT.
    falls = [moment for moment in edges(time, wave["cmp"], half, rising=False) if convert < moment < finish]
    if not falls:
        raise PlotError("no comparator fall in CONVERT")
    rises = [moment for moment in edges(time, wave["cmp"], half, rising=True) if sample < moment < convert]
    if not rises:
        raise PlotError("no comparator rise in SAMPLE")

    reset_level = value_at(time, wave["xdut.out"], sample)
    return {
        "wake": wake, "reset": reset, "sample": sample, "convert": convert, "done": finish, "idle": idle,
        "reset_level": reset_level, "trip_level": reset_level + VAR,
        "sample_trip": (rises[-1], value_at(time, wave["xdut.out"], rises[-1])),
        "convert_trip": (falls[-1], value_at(time, wave["xdut.out"], falls[-1])),
    }


def read_loop_gain(path: Path) -> dict:
    """Frequency, and magnitude and phase of each configuration, from the bench's wrdata file."""
    if not path.is_file():
        raise PlotError(f"no {path}")
    columns = 4 * len(LOOP_CONFIGURATIONS)
    frequency = []
    curves = {name: ([], []) for name in LOOP_CONFIGURATIONS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(text) for text in line.split()]
        except ValueError:
            raise PlotError(f"{path}, line {number}: garbled value") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}, line {number}: {len(row)} columns or a value that is not finite")
        if any(row[index] != row[0] for index in range(0, columns, 2)):
            raise PlotError(f"{path}, line {number}: frequency columns disagree")
        frequency.append(row[0])
        for index, name in enumerate(LOOP_CONFIGURATIONS):
            curves[name][0].append(row[4 * index + 1])
            curves[name][1].append(row[4 * index + 3])
    if len(frequency) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")
    return {"frequency": frequency, "curves": curves}


# Measurements

def worst_run(margins: dict) -> str:
    """Run with the smallest phase margin."""
    if not margins:
        raise PlotError("no runs to compare")
    return min(margins, key=lambda run: margins[run])


def offset_spread(values) -> tuple:
    """Mean, sigma and the mean less and plus three sigma of the offset samples."""
    values = list(values)
    if len(values) < 2:
        raise PlotError(f"{len(values)} offset samples, at least 2 needed")
    if not all(math.isfinite(value) for value in values):
        raise PlotError("offset sample that is not finite")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def sample_runs(root: Path, bench: str, corner: str, count: int) -> list:
    """The folders of samples 1 to count at one corner, all of which must exist."""
    folders = [run_folder(root, bench, f"{corner}_sample_{index}") for index in range(1, count + 1)]
    extra = root / "spec" / bench / f"{corner}_sample_{count + 1}"
    if extra.is_dir():
        raise PlotError(f"{extra} exists, so the run has more than {count} samples")
    return folders


# Plots

def start_figure(width: float, height: float, rows: int = 1, share: bool = False):
    # Import matplotlib only here, so that the readers and their tests load without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = pyplot.subplots(rows, 1, figsize=(width, height), sharex=share, squeeze=False)
    return figure, [row[0] for row in axes]


def save_figure(figure, path: Path, sources: list):
    import matplotlib.pyplot as pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"wrote {path} ({size / 1024:.0f} kB) from:", flush=True)
    for source in sources:
        print(f"    {source}", flush=True)


def plot_error(root: Path, doc: Path, corners) -> Path:
    # Read the model sweeps
    progress(f"corners {', '.join(corners)}")
    sweeps, sources = {}, []
    for corner in corners:
        folder = run_folder(root, "model", corner)
        progress(f"reading {folder / 'model_sweep.csv'}")
        sweeps[corner] = read_model_sweep(folder / "model_sweep.csv")
        sources.append(folder)

    # Read the transistor conversions
    points = []
    for bench, bench_corners in ERROR_BENCHES:
        for corner in bench_corners:
            if corner not in corners:
                continue
            folder = run_folder(root, bench, corner)
            progress(f"reading {folder}")
            error = bench_figures(folder, ["error_pct"])["error_pct"]
            points.append((corner, deck_capacitance_pf(folder), error))
            sources.append(folder)

    figure, (axes,) = start_figure(6.5, 3.2)
    for corner, sweep in sweeps.items():
        axes.plot([row["cx_pf"] for row in sweep], [row["error_pct"] for row in sweep], marker=".",
                  markersize=2, linewidth=0.8, color=CORNER_COLOURS.get(corner), label=f"model, {corner}")
    for corner in corners:
        mine = [(cx, error) for where, cx, error in points if where == corner]
        if mine:
            axes.plot([cx for cx, _ in mine], [error for _, error in mine], "o", mfc="none",
                      color=CORNER_COLOURS.get(corner), label=f"transistors, {corner}")
    axes.axhline(ERROR_LIMIT_PCT, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xscale("log")
    ticks = [0.25, 0.5, 1, 2, 4, 8]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlim(0.22, 9)
    errors = [error for _, _, error in points] + [row["error_pct"] for sweep in sweeps.values() for row in sweep]
    axes.set_ylim(0, max(ERROR_LIMIT_PCT * 1.2, max(errors) * 1.1))
    axes.set_xlabel("Cx (pF)")
    axes.set_ylabel("calibrated error (%)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))

    path = doc / "calibrated_error.png"
    save_figure(figure, path, sources)
    return path


def draw_conversion(axes, states, microseconds, volts, labels):
    """Shade the states and draw the output, the reset level, the trip level and the trips."""
    bands = (("WAKE", "wake", "reset"), ("RESET", "reset", "sample"), ("SAMPLE", "sample", "convert"),
             ("CONVERT", "convert", "done"), ("DONE", "done", "idle"))
    span = microseconds[-1] - microseconds[0]
    for index, (label, begin, end) in enumerate(bands):
        left, right = states[begin] * 1e6, states[end] * 1e6
        axes.axvspan(left, right, color="0.82" if index % 2 else "0.92", linewidth=0)
        if label in labels:
            axes.text((left + right) / 2, 0.97, label, transform=axes.get_xaxis_transform(), ha="center",
                      va="top", fontsize=6, rotation=90 if right - left < 0.12 * span else 0)
    axes.plot(microseconds, volts, color="tab:blue", linewidth=0.6)
    axes.axhline(states["reset_level"], color="black", linestyle="--", linewidth=0.8)
    axes.axhline(states["trip_level"], color="tab:red", linestyle=":", linewidth=0.8)
    for moment, level in (states["sample_trip"], states["convert_trip"]):
        axes.plot(moment * 1e6, level, "v", color="tab:red", markersize=4)
    axes.set_xlim(microseconds[0], microseconds[-1])


def plot_conversion(root: Path, doc: Path) -> Path:
    folder = run_folder(root, "conv_1p5", "tt")
    path = sensor_folder(folder) / "conv_wave.raw"
    progress(f"reading {path}")
    wave = read_raw(path)
    states = last_conversion(wave)
    cx = deck_capacitance_pf(folder)
    time, out = wave["time"], wave["xdut.out"]

    def window(start, stop):
        indices = [index for index, moment in enumerate(time) if start <= moment <= stop]
        return [time[index] * 1e6 for index in indices], [out[index] for index in indices]

    # Draw the whole conversion
    figure, (axes,) = start_figure(6, 3.4)
    microseconds, volts = window(states["wake"] - 3e-6, states["idle"] + 5e-6)
    draw_conversion(axes, states, microseconds, volts, ("CONVERT", "DONE"))
    for level, label, colour in ((states["reset_level"], f"reset level {states['reset_level']:.3f} V", "black"),
                                 (states["trip_level"], "sample trip, reset + Var", "tab:red")):
        axes.annotate(label, (0.1, level), xycoords=("axes fraction", "data"), xytext=(0, 3),
                      textcoords="offset points", fontsize=7, color=colour)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(out) (V)")
    axes.set_title(f"Integrator output, {cx:g} pF at tt ({netlist_label(folder)})", fontsize=8)

    # Zoom into WAKE, RESET and SAMPLE, which are too short to read at full scale
    inset = axes.inset_axes([0.5, 0.07, 0.44, 0.3])
    microseconds, volts = window(states["wake"] - 1e-6, states["convert"] + 2e-6)
    draw_conversion(inset, states, microseconds, volts, ("WAKE", "RESET", "SAMPLE"))
    inset.tick_params(labelsize=6)
    inset.grid(False)

    path = doc / "conversion.png"
    save_figure(figure, path, [folder])
    return path


def plot_loop(root: Path, doc: Path) -> Path:
    bench = root / "spec" / "ota_loop"
    runs = sorted(folder for folder in bench.glob("*") if folder.is_dir()) if bench.is_dir() else []
    if not runs:
        raise PlotError(f"no run folders in {bench}")

    # Find the run with the smallest margin
    names = [f"pm_{name}_deg" for name in LOOP_CONFIGURATIONS] + ["pm_deg"]
    figures = {}
    for folder in runs:
        progress(f"reading {folder / 'run.log'}")
        figures[folder.name] = bench_figures(folder, names + [f"ugf_{name}_mhz" for name in LOOP_CONFIGURATIONS])
    worst = worst_run({run: values["pm_deg"] for run, values in figures.items()})
    folder = bench / worst
    progress(f"worst margin in {folder}")
    loop = read_loop_gain(folder / "ota_loop_gain.txt")

    figure, (magnitude, phase) = start_figure(6, 4.2, rows=2, share=True)
    frequency = loop["frequency"]
    for name in LOOP_CONFIGURATIONS:
        margin = figures[worst][f"pm_{name}_deg"]
        unity = figures[worst][f"ugf_{name}_mhz"]
        gain, angle = loop["curves"][name]
        line, = magnitude.plot(frequency, gain, linewidth=1, label=f"{name}: {unity:.1f} MHz, {margin:.1f} deg")
        phase.plot(frequency, angle, linewidth=1, color=line.get_color())
        phase.plot(unity * 1e6, margin - 180, "o", markersize=3, color=line.get_color())
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_xscale("log")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, title="unity gain, phase margin", title_fontsize=7)
    where = worst.replace("_cx_", " cx=")
    magnitude.set_title(f"OTA loop, {where} ({netlist_label(folder)})", fontsize=8)

    path = doc / "ota_loop_gain.png"
    save_figure(figure, path, [folder])
    return path


def plot_offset(root: Path, doc: Path, corners) -> Path:
    spreads, sources = {}, []
    for corner in corners:
        folders = sample_runs(root, "comp_offset", corner, OFFSET_SAMPLES)
        progress(f"reading {len(folders)} samples of comp_offset at {corner}")
        values = [bench_figures(folder, ["offset_mv"])["offset_mv"] for folder in folders]
        spreads[corner] = (values, offset_spread(values))
        sources.append(root / "spec" / "comp_offset" / f"{corner}_sample_1..{OFFSET_SAMPLES}")

    figure, axes = start_figure(6, 1.1 + 1.1 * len(corners), rows=len(corners), share=True)
    largest = max(abs(value) for values, spread in spreads.values() for value in values + list(spread[2:]))
    span = max(1.25 * OFFSET_LIMIT_MV, math.ceil(largest * 1.1 * 2) / 2)
    bins = [span * (index / 25 - 1) for index in range(51)]
    for panel, (corner, (values, (mean, sigma, low, high))) in zip(axes, spreads.items()):
        counts, _, _ = panel.hist(values, bins=bins, color=CORNER_COLOURS.get(corner), alpha=0.8)
        panel.set_ylim(0, max(counts) * 1.6)
        for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
            panel.axvline(limit, color="black", linewidth=1)
        for line in (low, high):
            panel.axvline(line, color=CORNER_COLOURS.get(corner), linestyle="--", linewidth=1)
        panel.text(0.01, 0.9, f"{corner}: {len(values)} samples, mean {mean:+.2f} mV, "
                   f"3 sigma {low:+.2f} to {high:+.2f} mV",
                   transform=panel.transAxes, fontsize=7, va="top")
        panel.set_ylabel("samples")
        panel.yaxis.get_major_locator().set_params(integer=True)
    axes[-1].set_xlabel("offset after auto-zero (mV), limit 2 mV")
    axes[0].set_title("Comparator offset under mismatch (transistors)", fontsize=8)

    path = doc / "comparator_offset.png"
    save_figure(figure, path, sources)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("root", type=Path, help="run folder, such as build/signoff/flomant")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(FIGURES), help=f"some of {','.join(FIGURES)}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the error and offset plots")
    options = parser.parse_args(argv)

    chosen = [name.strip() for name in options.only.split(",") if name.strip()]
    corners = [name.strip() for name in options.corners.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in FIGURES]
    if unknown or not chosen or not corners:
        parser.error(f"--only takes some of {','.join(FIGURES)}, and --corners at least one corner")
    if not options.root.is_dir():
        print(f"plots: no run folder {options.root}", file=sys.stderr)
        return 1
    options.doc.mkdir(parents=True, exist_ok=True)

    # Check the layout plot, which make plot draws
    layout = options.doc / "integrator.png"
    if not layout.is_file():
        print(f"plots: no {layout}; make plot draws it", file=sys.stderr)
        return 1
    print(f"kept {layout} ({layout.stat().st_size / 1024:.0f} kB) from:\n    build/layout/integrator.gds (make plot)")

    drawers = {
        "error": lambda: plot_error(options.root, options.doc, corners),
        "conversion": lambda: plot_conversion(options.root, options.doc),
        "loop": lambda: plot_loop(options.root, options.doc),
        "offset": lambda: plot_offset(options.root, options.doc, corners),
    }
    for name in chosen:
        progress(f"drawing {name}")
        try:
            drawers[name]()
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    progress(f"{len(chosen)} plots done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
