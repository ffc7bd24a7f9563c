"""Draws the datasheet's plots from a whole signoff run of signoff/hearef.toml."""

import argparse
import csv
import json
import math
import re
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hearef.trim import TrimError, read_table  # noqa: E402

SIZE_IN = (5.0, 3.2)
TALL_IN = (5.0, 4.6)
DPI = 100

TYPICAL = "tt vdd=3.3"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOISE_HEADER = ["frequency_hz", "model_v_per_rthz", "transistor_v_per_rthz"]
COMMIT = re.compile(r"[0-9a-f]{4,40}( plus uncommitted changes)?")
SAMPLE = re.compile(r"\bsample (\d+)$")


class PlotError(Exception):
    """A run that can't give a plot: a missing file, a garbled line or a missing figure."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass
class Plot:
    """What one PNG needs, all read and checked before anything is drawn."""
    name: str
    draw: Callable
    data: dict
    sources: list = field(default_factory=list)
    note: str = ""


# Run files

def read_commit(run: Path) -> str:
    path = run / "commit.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing: make datasheet records the commit before the run and moves it there")
    text = path.read_text().strip()
    if not COMMIT.fullmatch(text):
        raise PlotError(f"{path} holds {text[:80]!r}, not a short commit id with an optional 'plus uncommitted changes'")
    return text


def read_verdict(run: Path) -> str:
    path = run / "report.json"
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{path} holds no verdict") from None
    if verdict == "PARTIAL":
        raise PlotError(f"{run} is a partial run (--only or --early); the plots need a whole run")
    return str(verdict)


def read_values(path: Path) -> list[Value]:
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    with handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    values = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(VALUES_HEADER):
            raise PlotError(f"line {number} of {path} has {len(words)} columns, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = words
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"line {number} of {path} gives {row} at {where} the value {text!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"line {number} of {path} gives {row} at {where} the value {value}")
        values.append(Value(row, where, value, unit))
    return values


def points(values: list[Value], row: str, samples: bool = False) -> list[Value]:
    found = [value for value in values if value.row == row and bool(SAMPLE.search(value.where)) == samples]
    if not found:
        kind = "sample rows" if samples else "rows"
        raise PlotError(f"values.csv holds no {kind} of {row}")
    return found


def sample_values(values: list[Value], row: str) -> tuple[np.ndarray, str]:
    """The samples of a row in sample order, numbered 1 to N, and their unit."""
    numbered = {}
    for value in points(values, row, samples=True):
        number = int(SAMPLE.search(value.where).group(1))
        if number in numbered:
            raise PlotError(f"values.csv gives sample {number} of {row} twice")
        numbered[number] = value
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        raise PlotError(f"the samples of {row} in values.csv are numbered {sorted(numbered)}, not 1 to {len(numbered)}")
    units = {value.unit for value in numbered.values()}
    if len(units) != 1:
        raise PlotError(f"the samples of {row} in values.csv have the units {sorted(units)}")
    return np.array([numbered[number].value for number in sorted(numbered)]), units.pop()


def point_folder(spec: Path, bench: str, where: str) -> Path:
    folder = spec / bench / where.replace("=", "_").replace(" ", "_")
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, though values.csv has {bench} at {where}")
    return folder


def table(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """A wrdata table holding at least the named columns, the first strictly increasing."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        columns = read_table(path)
    except TrimError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (it has {', '.join(columns)})")
    scale = columns[names[0]]
    if len(scale) < 2:
        raise PlotError(f"{path} has a single data row")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{names[0]} in {path} is not strictly increasing")
    return {name: columns[name] for name in names}


def label(where: str) -> str:
    """'tt vdd=3.3' reads 'tt, 3.3 V' and 'ss_cold temp=-40' reads 'ss_cold, -40 °C'."""
    words = where.split()
    units = {"vdd": "V", "temp": "°C"}
    parts = [words[0]]
    for word in words[1:]:
        name, _, number = word.partition("=")
        parts.append(f"{number} {units[name]}" if name in units and number else word)
    return ", ".join(parts)


def pick(found: list[Value], *wheres: str) -> list[Value]:
    """The points at the given places, each once, in the order given."""
    chosen = []
    for where in wheres:
        if where not in [value.where for value in found]:
            raise PlotError(f"values.csv has no {found[0].row} at {where}")
        if where not in [value.where for value in chosen]:
            chosen.append(next(value for value in found if value.where == where))
    return chosen


# Reading each plot

def bench_plot(spec, name, draw, chosen, columns):
    """A plot of one bench's table at each chosen point, named after the bench like its table."""
    paths = [point_folder(spec, name, value.where) / f"{name}.txt" for value in chosen]
    curves = [(value, table(path, columns)) for value, path in zip(chosen, paths)]
    return Plot(name, draw, {"curves": curves}, paths)


def read_tc(spec, values):
    chosen = points(values, "tc_trimmed")
    paths = [point_folder(spec, "trim", value.where) / "tc.txt" for value in chosen]
    curves = [(value, table(path, ["temp-sweep", "v(vref)"])) for value, path in zip(chosen, paths)]
    return Plot("tc", draw_tc, {"curves": curves}, paths)


def read_line(spec, values):
    return bench_plot(spec, "line", draw_line, points(values, "line_regulation"), ["v-sweep", "v(vref)"])


def read_psrr(spec, values):
    at_1k = points(values, "psrr_1k")
    worst_1k = min(at_1k, key=lambda value: value.value)
    worst_100k = min(points(values, "psrr_100k"), key=lambda value: value.value)
    chosen = pick(at_1k, TYPICAL, worst_1k.where, worst_100k.where)
    return bench_plot(spec, "psrr", draw_psrr, chosen, ["frequency", "rejection_db"])


def read_loop(spec, values):
    margins = points(values, "phase_margin")
    lowest = min(margins, key=lambda value: value.value)
    highest = max(margins, key=lambda value: value.value)
    chosen = pick(margins, TYPICAL, lowest.where, highest.where)
    return bench_plot(spec, "loop", draw_loop, chosen, ["frequency", "loop_db", "loop_deg"])


def read_power_on(spec, values):
    corner = TYPICAL.split()[0]
    chosen = [value for value in points(values, "startup_peak") if value.where.split()[0] == corner]
    if not chosen:
        raise PlotError(f"values.csv has no startup_peak at {corner}")
    plot = bench_plot(spec, "power_on", draw_transient, chosen, ["time", "v(vref)", "i(vmeter)"])
    plot.data |= {"lower": ("i(vmeter)", "Supply current (µA)", 1e6), "title": "Power-on at the typical corner, untrimmed"}
    return plot


def read_supply_dip(spec, values):
    plot = bench_plot(spec, "supply_dip", draw_transient, points(values, "dip_peak"), ["time", "v(vref)", "v(supply)"])
    plot.data |= {"lower": ("v(supply)", "VDD (V)", 1.0), "title": "Supply dips, untrimmed"}
    return plot


def read_samples(spec, values):
    vref, vref_unit = sample_values(values, "trim_accuracy")
    tc, tc_unit = sample_values(values, "tc_trimmed_samples")
    model = None
    note = f"{len(vref)} samples of trim_accuracy, {len(tc)} of tc_trimmed_samples"
    if any(value.row == "tc_trimmed_mismatch" for value in values):
        model, model_unit = sample_values(values, "tc_trimmed_mismatch")
        if model_unit != tc_unit:
            raise PlotError(f"tc_trimmed_mismatch is in {model_unit}, tc_trimmed_samples in {tc_unit}")
        note += f" and {len(model)} of tc_trimmed_mismatch"
    else:
        note += "; values.csv has no tc_trimmed_mismatch, so the model's samples are not drawn"
    data = {"vref": vref, "vref_unit": vref_unit, "tc": tc, "tc_unit": tc_unit, "model": model}
    return Plot("samples", draw_samples, data, [spec / "values.csv"], note)


def find_noise(spec: Path) -> Path:
    path = spec / "model" / "tt" / "noise_density.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing: the model bench writes it at its nominal point")
    return path


def read_noise_density(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    first = path.read_text().split("\n", 1)[0].split()
    if first != NOISE_HEADER:
        raise PlotError(f"{path} begins with {' '.join(first)!r}, not the header {' '.join(NOISE_HEADER)!r}")
    columns = table(path, NOISE_HEADER)
    for name in NOISE_HEADER:
        if np.any(columns[name] <= 0):
            raise PlotError(f"{name} in {path} holds a value at or below zero, which a log scale can't show")
    return columns


def read_noise(spec, values):
    path = find_noise(spec)
    return Plot("noise", draw_noise, {"columns": read_noise_density(path), "folder": path.parent.name}, [path])


def read_model(spec, values):
    path = spec / "model" / "tt" / "model_sweep.txt"
    columns = table(path, ["temp_c", "model_code0_v", "transistor_code0_v"])
    agreement = points(values, "model_agreement")[0]
    return Plot("model", draw_model, {"columns": columns, "agreement": agreement}, [path])


# Drawing

def figure(size=SIZE_IN, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", alpha=0.3)
    return fig, axes[:, 0]


def finish(fig, axes, path):
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def draw_tc(data, path):
    fig, (axis,) = figure()
    for value, columns in data["curves"]:
        temp, vref = columns["temp-sweep"], columns["v(vref)"]
        line, = axis.plot(temp, vref, label=f"{label(value.where)}: {value.value:.1f} {value.unit}")
        axis.add_patch(plt.Rectangle((temp.min(), vref.min()), np.ptp(temp), np.ptp(vref),
                                     fill=False, linestyle="--", linewidth=0.8, edgecolor=line.get_color()))
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("VREF over temperature after trim, with its box")
    finish(fig, [axis], path)


def draw_line(data, path):
    fig, (axis,) = figure()
    start = None
    for value, columns in data["curves"]:
        supply, vref = columns["v-sweep"], columns["v(vref)"]
        start = supply[0]
        axis.plot(supply, (vref - vref[0]) * 1e6, label=label(value.where))
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel(f"VREF - VREF({start:g} V) (µV)")
    axis.set_title("VREF over supply, untrimmed")
    finish(fig, [axis], path)


def draw_psrr(data, path):
    fig, (axis,) = figure()
    for value, columns in data["curves"]:
        axis.semilogx(columns["frequency"], columns["rejection_db"], label=label(value.where))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("PSRR, typical and worst points")
    finish(fig, [axis], path)


def draw_loop(data, path):
    fig, (gain, phase) = figure(TALL_IN, rows=2)
    for value, columns in data["curves"]:
        name = f"{label(value.where)}: PM {value.value:.1f} {value.unit}"
        gain.semilogx(columns["frequency"], columns["loop_db"], label=name)
        phase.semilogx(columns["frequency"], columns["loop_deg"])
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    gain.set_title("Loop gain, typical and extreme phase margins")
    finish(fig, [gain, phase], path)


def draw_transient(data, path):
    """VREF above and a second waveform below, against time, for each chosen point."""
    lower_name, lower_label, lower_scale = data["lower"]
    fig, (vref, lower) = figure(TALL_IN, rows=2)
    for value, columns in data["curves"]:
        time_us = columns["time"] * 1e6
        vref.plot(time_us, columns["v(vref)"], label=label(value.where))
        lower.plot(time_us, columns[lower_name] * lower_scale)
    vref.set_ylabel("VREF (V)")
    lower.set_ylabel(lower_label)
    lower.set_xlabel("Time (µs)")
    vref.set_title(data["title"])
    finish(fig, [vref, lower], path)


def draw_samples(data, path):
    """Two histograms side by side; returns the counts drawn, for the tests."""
    fig, (vref, tc) = plt.subplots(1, 2, figsize=SIZE_IN)
    vref_counts, _, _ = vref.hist(data["vref"], bins=10, histtype="stepfilled", alpha=0.6)
    vref.set_xlabel(f"Trimmed VREF ({data['vref_unit']})")
    vref.set_ylabel("Samples")
    vref.set_title(f"Trimmed VREF, {len(data['vref'])} samples", fontsize=9)
    vref.tick_params(axis="x", labelrotation=45, labelsize=7)

    model = data["model"]
    everything = data["tc"] if model is None else np.concatenate([data["tc"], model])
    edges = np.histogram_bin_edges(everything, bins=10)
    tc_counts, _, _ = tc.hist(data["tc"], bins=edges, histtype="stepfilled", alpha=0.6, label="transistors")
    model_counts = None
    if model is not None:
        model_counts, _, _ = tc.hist(model, bins=edges, histtype="step", linewidth=1.5, label="model")
        tc.legend(fontsize=7)
    tc.set_xlabel(f"Trimmed TC ({data['tc_unit']})")
    tc.set_title(f"Trimmed TC, {len(data['tc'])} samples", fontsize=9)
    for axis in (vref, tc):
        axis.grid(True, alpha=0.3)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return {"vref": vref_counts, "tc": tc_counts, "model": model_counts}


def draw_noise(data, path):
    fig, (axis,) = figure()
    columns = data["columns"]
    axis.loglog(columns["frequency_hz"], columns["model_v_per_rthz"], label="model")
    axis.loglog(columns["frequency_hz"], columns["transistor_v_per_rthz"], "--", label="transistors")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (V/√Hz)")
    axis.set_title(f"Output noise density, {data['folder']}")
    finish(fig, [axis], path)


def draw_model(data, path):
    fig, (vref, difference) = figure(TALL_IN, rows=2)
    columns = data["columns"]
    temp = columns["temp_c"]
    vref.plot(temp, columns["transistor_code0_v"], label="transistors")
    vref.plot(temp, columns["model_code0_v"], "--", label="model")
    difference.plot(temp, (columns["model_code0_v"] - columns["transistor_code0_v"]) * 1e3)
    vref.set_ylabel("VREF at code 0 (V)")
    difference.set_ylabel("Model - transistors (mV)")
    difference.set_xlabel("Temperature (°C)")
    agreement = data["agreement"]
    vref.set_title(f"Model against transistors, {label(agreement.where)}: at most {agreement.value:.3f} {agreement.unit} apart",
                   fontsize=10)
    finish(fig, [vref, difference], path)


READERS = {
    "tc": read_tc,
    "line": read_line,
    "psrr": read_psrr,
    "loop": read_loop,
    "power_on": read_power_on,
    "supply_dip": read_supply_dip,
    "samples": read_samples,
    "noise": read_noise,
    "model": read_model,
}

DEFAULT_PLOTS = list(READERS)


def chosen_plots(text: str) -> list[str]:
    names = list(READERS) if text == "all" else [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in READERS]
    if unknown or not names:
        raise PlotError(f"unknown plot {', '.join(unknown) or 'list'}; choose from {', '.join(READERS)} or all")
    return names


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/hearef", help="folder of a whole signoff run (default %(default)s)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs and run.txt (default %(default)s)")
    parser.add_argument("--plots", default=",".join(DEFAULT_PLOTS),
                        help="plots to draw, with commas between them, or all (default %(default)s)")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)

    # Read every plot's files first, so that a broken run writes nothing
    errors = []
    try:
        names = chosen_plots(args.plots)
        commit = read_commit(run)
        verdict = read_verdict(run)
        values = read_values(run / "spec" / "values.csv")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plots = []
    for name in names:
        try:
            plots.append(READERS[name](run / "spec", values))
        except PlotError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    lines = ["Generated by doc/plots.py; do not edit.", f"Run: {run}, verdict {verdict}", f"Commit of the run: {commit}", ""]
    for plot in plots:
        png = out / f"{plot.name}.png"
        plot.draw(plot.data, png)
        sources = ", ".join(str(source.relative_to(run)) for source in plot.sources)
        lines.append(f"{png.name}: {sources}")
        print(f"{png}: {plot.note or sources}")
    (out / "run.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
