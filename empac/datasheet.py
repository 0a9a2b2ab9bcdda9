"""Curves of the Empac datasheet, drawn from the runs that `make datasheet` leaves under build/datasheet."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, stimulus

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "empac.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DRAWN = ("preamp", "latch", "trim_dac")
SIZE = (6.4, 4.0)       # inches at 100 dpi, 640 x 400 pixels
DPI = 100
TRIP_LIMIT_MV = 2.0
MODEL_ERRORS = ("draw", "code", "final_trim", "trip_error_mv")
MODEL_CODES = ("code", "trip_error_mv")
THRESHOLD_CODES = 16


class DatasheetError(Exception):
    """A run or a file that a curve needs is missing or does not hold what the curve needs."""


# READING
def read_csv(path, names):
    """Columns of a comma-separated file whose header must be exactly the given names."""
    return _read_columns(path, names, ",")


def read_dat(path, names):
    """Columns of a file of space-separated numbers whose header must be exactly the given names."""
    return _read_columns(path, names, None)


def _read_columns(path, names, separator):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [word.strip() for word in lines[0].split(separator)]
    if header != list(names):
        raise DatasheetError(f"{path} has the header {','.join(header)}, not {','.join(names)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = [word.strip() for word in line.split(separator)]
        if len(words) != len(names):
            raise DatasheetError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DatasheetError(f"{path} line {number} is not a row of numbers: {line.strip()}") from None
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def whole_numbers(values, path, name):
    if np.any(values != np.round(values)):
        raise DatasheetError(f"{path}: {name} holds a value that is not a whole number")
    return values.astype(int)


def finite(values, path, name):
    if not np.all(np.isfinite(values)):
        raise DatasheetError(f"{path}: {name} holds a value that is not finite")
    return values


def read_model_errors(path):
    """(draws, codes, final trims, trip errors after calibration in mV) of the model's yield run."""
    table = read_csv(path, MODEL_ERRORS)
    draws = whole_numbers(table["draw"], path, "draw")
    codes = whole_numbers(table["code"], path, "code")
    trims = whole_numbers(table["final_trim"], path, "final_trim")
    errors = finite(table["trip_error_mv"], path, "trip_error_mv")
    if codes.min() < 0 or codes.max() >= THRESHOLD_CODES or trims.min() < 0 or trims.max() > 63:
        raise DatasheetError(f"{path}: a code lies outside 0 to 15 or a trim outside 0 to 63")
    pairs = set(zip(draws.tolist(), codes.tolist()))
    if len(pairs) != len(draws) or len(pairs) != len(set(draws.tolist())) * THRESHOLD_CODES:
        raise DatasheetError(f"{path} does not hold every code exactly once for every draw")
    return draws, codes, trims, errors


def read_model_codes(path):
    """Trip error after calibration of the model's noise-free case, one value for each code 0 to 15."""
    table = read_csv(path, MODEL_CODES)
    codes = whole_numbers(table["code"], path, "code")
    if sorted(codes.tolist()) != list(range(THRESHOLD_CODES)):
        raise DatasheetError(f"{path} does not hold each code 0 to 15 exactly once")
    order = np.argsort(codes)
    return codes[order], finite(table["trip_error_mv"], path, "trip_error_mv")[order]


def read_trim_sweep(path):
    """(trim codes, trip points before calibration in mV) of one trim sweep run."""
    table = read_dat(path, ("code", "trip_mv"))
    codes = whole_numbers(table["code"], path, "code")
    if np.any(np.diff(codes) <= 0) or codes.min() < 0 or codes.max() > 63 or not {31, 32} <= set(codes.tolist()):
        raise DatasheetError(f"{path} must hold rising trim codes within 0 to 63, 31 and 32 among them")
    return codes, finite(table["trip_mv"], path, "trip_mv")


def read_delay_sweep(path):
    """(overdrives in mV, rising and falling delays in ns); nan marks a decision that came out wrong."""
    table = read_dat(path, ("overdrive_mv", "delay_rise_ns", "delay_fall_ns"))
    overdrive = finite(table["overdrive_mv"], path, "overdrive_mv")
    if np.any(overdrive <= 0) or np.any(np.diff(overdrive) <= 0):
        raise DatasheetError(f"{path}: the overdrives must be positive and rising")
    rise, fall = table["delay_rise_ns"], table["delay_fall_ns"]
    if np.any(np.isinf(rise)) or np.any(np.isinf(fall)) or np.any(rise <= 0) or np.any(fall <= 0):
        raise DatasheetError(f"{path} holds a delay that is infinite, zero or negative")
    return overdrive, rise, fall


def read_noise(path):
    """(frequencies, input-referred density in V/sqrt(Hz)) written by the noise bench."""
    table = read_dat(path, ("frequency", "inoise_spectrum", "onoise_spectrum"))
    frequency = finite(table["frequency"], path, "frequency")
    density = finite(table["inoise_spectrum"], path, "inoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise DatasheetError(f"{path}: frequency must rise and the density must be positive")
    return frequency, density


def printed_figure(log, name):
    """Last value printed as 'name = number' in an ngspice log."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{log} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[-1]} is not a number") from None


# FIGURES OF THE CURVES
def trim_steps(codes, trips):
    """Mean step over the sweep and the 31 to 32 step, in mV, positive when the trip point falls with code."""
    codes, trips = np.asarray(codes), np.asarray(trips)
    if not {31, 32} <= set(codes.tolist()) or len(codes) != len(trips):
        raise DatasheetError("a trim sweep needs codes 31 and 32, one trip point each")
    mean_step = (trips[0] - trips[-1]) / (codes[-1] - codes[0])
    return float(mean_step), float(trips[codes == 31][0] - trips[codes == 32][0])


def worst_error(values):
    """Largest magnitude of signed errors."""
    values = np.asarray(values)
    if not len(values):
        raise DatasheetError("no errors to take the worst of")
    return float(np.abs(values).max())


def model_spread(codes, draw_codes, draw_errors):
    """Least and greatest error over the draws at each code."""
    low = np.array([draw_errors[draw_codes == code].min() for code in codes])
    high = np.array([draw_errors[draw_codes == code].max() for code in codes])
    return low, high


# RUNS
def corner_vdd(corner, limits=LIMITS):
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise DatasheetError(f"no corner {corner} in {limits}")


def run_note(runs, name):
    """Command, commit and date that `make datasheet` wrote beside a run's folder."""
    path = Path(runs) / f"{name}.run"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the run {name} was not made by make datasheet")
    note = {}
    for line in path.read_text().splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            note[key.strip()] = value.strip()
    if set(note) != {"command", "commit", "date"}:
        raise DatasheetError(f"{path} does not hold a command, a commit and a date")

    # /usr/bin/time writes its line only when the run ends, and names a failed run's status first
    timing = Path(runs) / f"{name}.time"
    if not timing.is_file() or "user" not in timing.read_text():
        raise DatasheetError(f"the run {name} did not finish: {timing} holds no CPU time")
    if "non-zero status" in timing.read_text():
        raise DatasheetError(f"the run {name} failed: {timing.read_text().splitlines()[0]}")
    return note


def bench_folder(runs, name, bench, corner):
    folder = Path(runs) / name / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing; the run {name} has no folder for {bench} at {corner}")
    return folder


def netlist(folder):
    """Which netlist a transistor run simulated, from the cells file that signoff wrote for it."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells} is missing")
    text = cells.read_text()
    if all(f"* {cell}, extracted by Magic" in text for cell in DRAWN):
        return "extracted core (preamp, latch, trim DAC by Magic)"
    return "schematic"


def source_lines(note, corners, netlist_name):
    """Two caption lines naming a run: its command, then its corners, netlist, commit and date."""
    where = f"{'corners' if ',' in corners else 'corner'} {corners}"
    return [note["command"], f"    {where}; {netlist_name}; commit {note['commit']}, run {note['date']}"]


# PICTURES
def figure(title, sources):
    """A 640 x 400 figure whose last lines name the runs it was drawn from."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing = plt.figure(figsize=SIZE, dpi=DPI)
    drawing.suptitle(title, fontsize=10, y=0.985)
    lines = ["Generated by empac/datasheet.py (make datasheet) from:"] + list(sources)
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, family="monospace", va="bottom")
    bottom = 0.11 + 0.025 * len(lines)
    return drawing, bottom


def save(drawing, path):
    import matplotlib.pyplot as plt

    drawing.savefig(path, dpi=DPI)
    plt.close(drawing)
    return Path(path)


def plot_trip(model_codes, model_draws, transistor, sources, path):
    """Trip point after calibration against code: the model over all codes, the transistors at three."""
    codes, noise_free = model_codes
    draw_codes, draw_errors = model_draws
    drawing, bottom = figure("Trip point after calibration against threshold code, tt", sources)
    height = 0.88 - bottom
    upper = drawing.add_axes([0.1, bottom + 0.57 * height, 0.86, 0.43 * height])
    lower = drawing.add_axes([0.1, bottom, 0.86, 0.53 * height], sharex=upper)
    upper.plot(codes, stimulus.tap_mv(codes) + noise_free, "-", color="tab:blue", label="model, noise-free case")
    upper.plot(codes, stimulus.tap_mv(codes), ":", color="grey", label="ideal tap")
    upper.plot(transistor[0], stimulus.tap_mv(transistor[0]) + transistor[1], "o", color="tab:red",
               label="transistors (trip bench)")
    upper.set_ylabel("trip point\nagainst vcm (mV)", fontsize=8)
    upper.legend(fontsize=7, loc="upper right")
    low, high = model_spread(codes, draw_codes, draw_errors)
    lower.fill_between(codes, low, high, color="tab:blue", alpha=0.2, step="mid",
                       label=f"model, {len(draw_errors) // len(codes)} draws, least to greatest")
    lower.plot(codes, noise_free, "-", color="tab:blue")
    lower.plot(transistor[0], transistor[1], "o", color="tab:red")
    for limit in (-TRIP_LIMIT_MV, TRIP_LIMIT_MV):
        lower.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    lower.set_xlabel("threshold code", fontsize=8)
    lower.set_ylabel("error against\nideal tap (mV)", fontsize=8)
    lower.set_xticks(range(0, THRESHOLD_CODES, 1))
    lower.legend(fontsize=7, loc="lower right")
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    upper.tick_params(labelbottom=False)
    return save(drawing, path)


def plot_trim(sweeps, sources, path):
    """Trip point before calibration against trim code, one line for each corner."""
    drawing, bottom = figure("Trim transfer of the comparator core, before calibration", sources)
    axes = drawing.add_axes([0.1, bottom, 0.86, 0.88 - bottom])
    for corner, (codes, trips) in sweeps.items():
        mean_step, carry = trim_steps(codes, trips)
        axes.plot(codes, trips, ".-", color=COLOURS.get(corner), markersize=4,
                  label=f"{corner}: mean step {mean_step:.2f} mV, 31 to 32 step {carry:.2f} mV")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code", fontsize=8)
    axes.set_ylabel("trip point, inp - inm (mV)", fontsize=8)
    axes.set_xticks(range(0, 64, 8))
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    return save(drawing, path)


def calibration_sequence(table, vdd):
    """(cycles after reset release, trim code and decision at each rising clock edge, cycles to done)."""
    time = measure.column(table, "time")
    done = measure.cal_cycles(time, measure.column(table, "v(done_d)"), vdd)
    first = int(np.ceil((stimulus.RELEASE - stimulus.FIRST_EDGE) / stimulus.PERIOD))
    edges = np.arange(first - 1, first + done + 4)
    edges = edges[stimulus.edge(edges) + stimulus.READ <= time[-1]]
    when = stimulus.edge(edges)
    codes = np.zeros(len(edges), dtype=int)
    for bit in range(6):
        codes += measure.logic_at(time, measure.column(table, f"v(trim{bit}_d)"), when, vdd) << bit
    decisions = measure.logic_at(time, measure.column(table, "v(spike)"), when + stimulus.READ, vdd)
    cycles = np.ceil((when - stimulus.RELEASE) / stimulus.PERIOD - 1e-6).astype(int)
    return cycles, codes, decisions, done


def plot_calibration(sequence, sources, path):
    cycles, codes, decisions, done = sequence
    drawing, bottom = figure("Calibration: trim code and decision at each clock edge after reset release, tt", sources)
    height = 0.88 - bottom
    axes = drawing.add_axes([0.1, bottom + 0.22 * height, 0.86, 0.78 * height])
    strip = drawing.add_axes([0.1, bottom, 0.86, 0.14 * height], sharex=axes)
    axes.step(cycles, codes, where="post", color="tab:blue")
    axes.plot(cycles, codes, ".", color="tab:blue", markersize=3)
    for panel in (axes, strip):
        panel.axvline(done, color="black", linestyle="--", linewidth=0.8)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    axes.annotate(f"done after {done} cycles, final code {codes[-1]}", (done, codes[-1]),
                  xytext=(-8, 12), textcoords="offset points", ha="right", fontsize=7)
    axes.set_ylabel("trim code", fontsize=8)
    axes.set_ylim(-2, 65)
    axes.set_yticks(range(0, 65, 8))
    axes.tick_params(labelbottom=False)
    strip.plot(cycles, decisions, "|", color="tab:red", markersize=6)
    strip.set_ylim(-0.5, 1.5)
    strip.set_yticks([0, 1], ["quiet", "spike"])
    strip.set_xlabel("clock cycle after reset release", fontsize=8)
    return save(drawing, path)


def plot_delay(sweeps, sources, path):
    """Clock to SR output against overdrive, both polarities, one colour for each corner."""
    drawing, bottom = figure("Delay from clock edge to SR output against overdrive", sources)
    axes = drawing.add_axes([0.1, bottom, 0.86, 0.88 - bottom])
    for corner, (overdrive, rise, fall) in sweeps.items():
        axes.plot(overdrive, rise, "o-", color=COLOURS.get(corner), markersize=3, label=f"{corner}, spike rising")
        axes.plot(overdrive, fall, "s--", color=COLOURS.get(corner), markersize=3, label=f"{corner}, spike falling")
    axes.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(0, None)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive beyond the trip point (mV)", fontsize=8)
    axes.set_ylabel("delay (ns)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="upper right")
    return save(drawing, path)


def plot_noise(spectra, sources, path):
    """Input-referred noise density of the preamplifier, an estimate from .noise."""
    drawing, bottom = figure("Input-referred noise density of the preamplifier (estimate from .noise)", sources)
    axes = drawing.add_axes([0.1, bottom, 0.86, 0.88 - bottom])
    for corner, (frequency, density, total) in spectra.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS.get(corner),
                    label=f"{corner}: {total:.0f} uVrms from 1 kHz to 1 GHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("density (nV/sqrt(Hz))", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper right")
    return save(drawing, path)


def plot_residual(errors, sources, path):
    """Histogram of the model's trip error after calibration over its draws and codes."""
    drawing, bottom = figure("Model: trip error after calibration over draws and codes", sources)
    axes = drawing.add_axes([0.1, bottom, 0.86, 0.88 - bottom])
    largest = max(TRIP_LIMIT_MV, max(worst_error(values) for values in errors.values()))
    bins = np.linspace(-largest * 1.05, largest * 1.05, 85)
    for corner, values in errors.items():
        axes.hist(values, bins=bins, histtype="step", color=COLOURS.get(corner),
                  label=f"{corner}: {len(values)} trips, worst {worst_error(values):.2f} mV")
    for limit in (-TRIP_LIMIT_MV, TRIP_LIMIT_MV):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trip error against the ideal tap (mV)", fontsize=8)
    axes.set_ylabel("trips in bin", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    return save(drawing, path)


# CURVES FROM RUNS
def trip_points(folder, vdd):
    """Codes 0, 8 and 15 and the trip bench's signed errors after calibration, in mV."""
    figures = measure.trip(folder, vdd)
    codes = np.array(stimulus.TRIP_CODES)
    errors = np.array([figures[f"trip_code{code}_mv"] - stimulus.tap_mv(code) for code in codes])
    return codes, errors


def curve_trip(runs, out):
    trip_note, model_note = run_note(runs, "trip"), run_note(runs, "model")
    trip_run = bench_folder(runs, "trip", "trip", "tt")
    model_run = bench_folder(runs, "model", "model", "tt")
    codes = read_model_codes(model_run / "model_codes.csv")
    _, draw_codes, _, draw_errors = read_model_errors(model_run / "model_errors.csv")
    sources = source_lines(model_note, "tt", "model") + source_lines(trip_note, "tt", netlist(trip_run))
    return plot_trip(codes, (draw_codes, draw_errors), trip_points(trip_run, corner_vdd("tt")), sources,
                     Path(out) / "datasheet_trip_code.png")


def curve_trim(runs, out):
    note = run_note(runs, "trim_sweep")
    folders = {corner: bench_folder(runs, "trim_sweep", "trim_sweep", corner) for corner in CORNERS}
    sweeps = {corner: read_trim_sweep(folder / "trim_sweep.dat") for corner, folder in folders.items()}
    sources = source_lines(note, ", ".join(CORNERS), netlist(folders["tt"]))
    return plot_trim(sweeps, sources, Path(out) / "datasheet_trim_transfer.png")


def curve_calibration(runs, out):
    note = run_note(runs, "trip")
    folder = bench_folder(runs, "trip", "trip", "tt")
    sequence = calibration_sequence(measure.read_table(folder / "trip.dat"), corner_vdd("tt"))
    sources = source_lines(note, "tt", netlist(folder) + " and logic")
    return plot_calibration(sequence, sources, Path(out) / "datasheet_calibration.png")


def curve_delay(runs, out):
    note = run_note(runs, "delay_sweep")
    folders = {corner: bench_folder(runs, "delay_sweep", "delay_sweep", corner) for corner in CORNERS}
    sweeps = {corner: read_delay_sweep(folder / "delay_sweep.dat") for corner, folder in folders.items()}
    sources = source_lines(note, ", ".join(CORNERS), netlist(folders["tt"]))
    return plot_delay(sweeps, sources, Path(out) / "datasheet_delay.png")


def curve_noise(runs, out):
    note = run_note(runs, "noise")
    folders = {corner: bench_folder(runs, "noise", "noise", corner) for corner in CORNERS}
    spectra = {}
    for corner, folder in folders.items():
        frequency, density = read_noise(folder / "noise.dat")
        spectra[corner] = frequency, density, printed_figure(folder / "run.log", "noise_estimate_uvrms")
    sources = source_lines(note, ", ".join(CORNERS), "extracted preamp, trim DAC and latch by Magic")
    return plot_noise(spectra, sources, Path(out) / "datasheet_noise.png")


def curve_residual(runs, out):
    note = run_note(runs, "model")
    errors = {}
    for corner in CORNERS:
        folder = bench_folder(runs, "model", "model", corner)
        errors[corner] = read_model_errors(folder / "model_errors.csv")[3]
    sources = source_lines(note, ", ".join(CORNERS), "model")
    return plot_residual(errors, sources, Path(out) / "datasheet_model_residual.png")


CURVES = {
    "trip": curve_trip,
    "trim": curve_trim,
    "calibration": curve_calibration,
    "delay": curve_delay,
    "noise": curve_noise,
    "residual": curve_residual,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the datasheet runs (build/datasheet)")
    parser.add_argument("out", help="folder for the pictures (doc)")
    parser.add_argument("--only", nargs="+", choices=sorted(CURVES), help="draw these curves alone")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    failed = []
    for name in args.only or CURVES:
        try:
            path = CURVES[name](args.runs, args.out)
        except (DatasheetError, measure.MeasureError) as error:
            failed.append(name)
            print(f"{name}: not drawn: {error}", file=sys.stderr)
            continue
        print(f"{name}: {path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"datasheet: {len(failed)} curve(s) not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
