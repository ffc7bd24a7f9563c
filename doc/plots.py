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

from hearef.trim import ROOM_C, TEMP_RANGE_C, TrimError, read_table  # noqa: E402

SIZE_IN = (5.0, 3.2)
TALL_IN = (5.0, 4.6)
DPI = 100

TYPICAL = "tt vdd=3.3"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOISE_HEADER = ["frequency_hz", "model_v_per_rthz", "transistor_v_per_rthz"]
LINE_DWELL_BELOW_V = 2.65
LINE_RANGE_FROM_V = 2.699
STRETCH_NOTE = re.compile(r"stretch row (\w+), [^:]*: (.*)$")
COMMIT = re.compile(r"[0-9a-f]{4,40}( plus uncommitted changes)?")
SAMPLE = re.compile(r"\bsample (\d+)$")
BOUND = re.compile(r"at (least|most) (\S+)")
LIMIT_STYLE = {"linestyle": "--", "color": "black", "linewidth": 0.9}


class PlotError(Exception):
    """A run that can't give a plot: a missing file, a garbled line or a missing figure."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass
class Limit:
    """A row's bounds as the run judged them; None where the row has no such bound."""
    row: str
    low: float | None
    high: float | None

    def bound(self, side: str) -> float:
        value = self.low if side == "low" else self.high
        if value is None:
            word = "at least" if side == "low" else "at most"
            raise PlotError(f"the run judged {self.row} with no '{word}' bound")
        return value


@dataclass
class LimitLine:
    """A dashed line on one panel: horizontal at value, or vertical, optionally over a span of the other axis."""
    panel: int
    value: float
    text: str
    vertical: bool = False
    span: tuple[float, float] | None = None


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


def read_report(run: Path) -> dict:
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{path} holds no verdict") from None
    if verdict == "PARTIAL":
        raise PlotError(f"{run} is a partial run (--only or --early); the plots need a whole run")
    return report


def read_limits(report: dict) -> dict[str, Limit]:
    """Each judged row's bounds, from the items of the run's spec check."""
    try:
        items = report["checks"]["spec"]["items"]
        texts = {str(item["name"]): str(item["text"]) for item in items}
        notes = [str(note) for note in report["checks"]["spec"].get("notes", [])]
    except (KeyError, TypeError, AttributeError):
        raise PlotError("report.json holds no items of the spec check") from None
    # A stretch row is not an item: it stands in a note, as in
    # "stretch row psrr_100k, met on the schematic: 34.15344 dB (at least 30) at ff_hot vdd=2.7"
    for note in notes:
        stretch = STRETCH_NOTE.match(note)
        if stretch:
            texts.setdefault(stretch.group(1), stretch.group(2))

    limits = {}
    for row, text in texts.items():
        # The bounds are the first parenthesis of the item, as in "72.8 dB (at least 50) at ff_hot vdd=2.7"
        inside = re.search(r"\(([^()]*)\)", text)
        if not inside or not inside.group(1).startswith("at "):
            continue
        low = high = None
        for word, number in BOUND.findall(inside.group(1)):
            try:
                value = float(number.rstrip(","))
            except ValueError:
                raise PlotError(f"report.json gives {row} the bound {number!r}, not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"report.json gives {row} the bound {value}")
            if word == "least":
                low = value
            else:
                high = value
        if low is None and high is None:
            raise PlotError(f"report.json gives {row} the bounds {inside.group(1)!r}, which name no number")
        limits[row] = Limit(row, low, high)
    return limits


def limit(limits: dict[str, Limit], row: str) -> Limit:
    if row not in limits:
        raise PlotError(f"report.json judges no row {row} with a bound, so its limit can't be drawn")
    return limits[row]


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


def corner_of(value: Value) -> str:
    return value.where.split()[0]


def typical_and_worst(found: list[Value]) -> list[Value]:
    """The points at the typical corner, then the highest point if it lies elsewhere."""
    corner = TYPICAL.split()[0]
    chosen = [value for value in found if corner_of(value) == corner]
    if not chosen:
        raise PlotError(f"values.csv has no {found[0].row} at {corner}")
    worst = max(found, key=lambda value: value.value)
    return chosen + ([worst] if worst not in chosen else [])


def settled(columns: dict[str, np.ndarray]) -> float:
    """VREF averaged over the last 5% of a transient."""
    time = columns["time"]
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    return float(np.mean(columns["v(vref)"][tail]))


def peak_line(curves, bound: Limit, rows: str) -> LimitLine:
    """The peak bound in percent above the settled VREF, drawn from the mean settled level of the curves."""
    level = np.mean([settled(columns) for _, columns in curves])
    high = bound.bound("high")
    return LimitLine(0, level * (1 + high / 100), f"{rows}: at most {high:g}% above settled")


def read_tc(spec, values, limits):
    chosen = points(values, "tc_trimmed")
    paths = [point_folder(spec, "trim", value.where) / "tc.txt" for value in chosen]
    curves = [(value, table(path, ["temp-sweep", "v(vref)"])) for value, path in zip(chosen, paths)]

    # The box bound as a span in mV, from VREF at room temperature of the first curve
    high = limit(limits, "tc_trimmed").bound("high")
    low_c, high_c = TEMP_RANGE_C
    temp, vref = curves[0][1]["temp-sweep"], curves[0][1]["v(vref)"]
    span_mv = high * 1e-6 * float(np.interp(ROOM_C, temp, vref)) * (high_c - low_c) * 1e3
    line = LimitLine(0, span_mv, f"tc_trimmed: at most {high:g} ppm/°C ({span_mv:.1f} mV)")
    return Plot("tc", draw_tc, {"curves": curves, "limits": [line]}, paths)


def read_line(spec, values, limits):
    plot = bench_plot(spec, "line", draw_line, points(values, "line_regulation"), ["time", "v(vdd_pin)", "v(vref)"])
    high = limit(limits, "line_regulation").bound("high")
    text = f"line_regulation: at most {high:g} mV"
    plot.data["limits"] = [LimitLine(0, high * 1e3, text), LimitLine(0, -high * 1e3, "")]
    return plot


def read_psrr(spec, values, limits):
    at_1k = points(values, "psrr_1k")
    worst_1k = min(at_1k, key=lambda value: value.value)
    worst_100k = min(points(values, "psrr_100k"), key=lambda value: value.value)
    chosen = pick(at_1k, TYPICAL, worst_1k.where, worst_100k.where)
    plot = bench_plot(spec, "psrr", draw_psrr, chosen, ["frequency", "rejection_db"])

    # Each bound holds at one frequency, so it is drawn over a decade around it
    lines = []
    for row, frequency, name in (("psrr_1k", 1e3, "1 kHz"), ("psrr_100k", 1e5, "100 kHz")):
        low = limit(limits, row).bound("low")
        lines.append(LimitLine(0, low, f"{row}: at least {low:g} dB at {name}",
                               span=(frequency / math.sqrt(10), frequency * math.sqrt(10))))
    plot.data["limits"] = lines
    return plot


def read_loop(spec, values, limits):
    margins = points(values, "phase_margin")
    lowest = min(margins, key=lambda value: value.value)
    highest = max(margins, key=lambda value: value.value)
    chosen = pick(margins, TYPICAL, lowest.where, highest.where)
    plot = bench_plot(spec, "loop", draw_loop, chosen, ["frequency", "loop_db", "loop_deg"])
    low = limit(limits, "phase_margin").bound("low")
    plot.data["limits"] = [LimitLine(1, low - 180, f"phase_margin: at least {low:g} deg")]
    return plot


def read_power_on(spec, values, limits):
    corner = TYPICAL.split()[0]
    chosen = [value for value in points(values, "startup_peak") if corner_of(value) == corner]
    if not chosen:
        raise PlotError(f"values.csv has no startup_peak at {corner}")
    plot = bench_plot(spec, "power_on", draw_transient, chosen, ["time", "v(vref)", "i(vmeter)"])

    settle = limit(limits, "startup").bound("high")
    margin = limit(limits, "supply_current_margin").bound("high")
    corners = limit(limits, "supply_current_corners").bound("high")
    plot.data |= {
        "lower": ("i(vmeter)", "Supply current (µA)", 1e6),
        "title": "Power-on at the typical corner, untrimmed",
        "limits": [
            peak_line(plot.data["curves"], limit(limits, "startup_peak"), "startup_peak"),
            LimitLine(0, settle, f"startup: settled within {settle:g} µs", vertical=True),
            LimitLine(1, margin, f"supply_current_margin: at most {margin:g} µA at 3.3 V"),
            LimitLine(1, corners, f"supply_current_corners: at most {corners:g} µA"),
        ],
    }
    return plot


def read_supply_dip(spec, values, limits):
    chosen = typical_and_worst(points(values, "dip_peak"))
    plot = bench_plot(spec, "supply_dip", draw_transient, chosen, ["time", "v(vref)", "v(supply)"])
    plot.data |= {
        "lower": ("v(supply)", "VDD (V)", 1.0),
        "title": "Supply dips, untrimmed",
        "limits": [peak_line(plot.data["curves"], limit(limits, "dip_peak"), "dip_peak")],
    }
    return plot


def read_ramp(spec, values, limits):
    """Both ramp rows at the typical corner and their highest points, on one bench's tables."""
    chosen = []
    for row in ("ramp_peak", "ramp_peak_slow"):
        chosen += [value for value in typical_and_worst(points(values, row)) if value.where not in
                   [known.where for known in chosen]]
    plot = bench_plot(spec, "ramp", draw_transient, chosen, ["time", "v(vref)", "v(supply)"])

    bounds = {row: limit(limits, row).bound("high") for row in ("ramp_peak", "ramp_peak_slow")}
    lines = []
    for high in sorted(set(bounds.values())):
        rows = " and ".join(row for row, value in bounds.items() if value == high)
        lines.append(peak_line(plot.data["curves"], Limit(rows, None, high), rows))
    plot.data |= {"lower": ("v(supply)", "VDD (V)", 1.0), "title": "Slow supply ramps, untrimmed", "limits": lines}
    return plot


def read_samples(spec, values, limits):
    vref, vref_unit = sample_values(values, "trim_accuracy")
    tc, tc_unit = sample_values(values, "tc_trimmed_samples")
    accuracy = limit(limits, "trim_accuracy")
    tc_high = limit(limits, "tc_trimmed_samples").bound("high")
    lines = [
        LimitLine(0, accuracy.bound("low"), f"trim_accuracy: {accuracy.low:g} to {accuracy.high:g} {vref_unit}", vertical=True),
        LimitLine(0, accuracy.bound("high"), "", vertical=True),
        LimitLine(1, tc_high, f"tc_trimmed_samples: at most {tc_high:g}", vertical=True),
    ]
    model = None
    note = f"{len(vref)} samples of trim_accuracy, {len(tc)} of tc_trimmed_samples"
    if any(value.row == "tc_trimmed_mismatch" for value in values):
        model, model_unit = sample_values(values, "tc_trimmed_mismatch")
        if model_unit != tc_unit:
            raise PlotError(f"tc_trimmed_mismatch is in {model_unit}, tc_trimmed_samples in {tc_unit}")
        model_high = limit(limits, "tc_trimmed_mismatch").bound("high")
        if model_high != tc_high:
            lines.append(LimitLine(1, model_high, f"tc_trimmed_mismatch (model): at most {model_high:g}", vertical=True))
        note += f" and {len(model)} of tc_trimmed_mismatch"
    else:
        note += "; values.csv has no tc_trimmed_mismatch, so the model's samples are not drawn"
    data = {"vref": vref, "vref_unit": vref_unit, "tc": tc, "tc_unit": tc_unit, "model": model, "limits": lines}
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


def read_noise(spec, values, limits):
    # No row bounds the noise, so this plot alone has no limit line
    path = find_noise(spec)
    data = {"columns": read_noise_density(path), "folder": path.parent.name, "limits": []}
    return Plot("noise", draw_noise, data, [path])


def read_model(spec, values, limits):
    path = spec / "model" / "tt" / "model_sweep.txt"
    columns = table(path, ["temp_c", "model_code0_v", "transistor_code0_v"])
    agreement = points(values, "model_agreement")[0]
    high = limit(limits, "model_agreement").bound("high")
    lines = [LimitLine(1, high, f"model_agreement: within {high:g} mV"), LimitLine(1, -high, "")]
    return Plot("model", draw_model, {"columns": columns, "agreement": agreement, "limits": lines}, [path])


# Drawing

def figure(size=SIZE_IN, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", alpha=0.3)
    return fig, axes[:, 0]


def draw_limits(axes, lines):
    for line in lines:
        axis = axes[line.panel]
        style = LIMIT_STYLE | {"label": line.text or "_nolegend_", "gid": "limit"}
        if line.span and line.vertical:
            axis.plot([line.value, line.value], line.span, **style)
        elif line.span:
            axis.plot(line.span, [line.value, line.value], **style)
        elif line.vertical:
            axis.axvline(line.value, **style)
        else:
            axis.axhline(line.value, **style)


def drawn_limits(fig) -> list[tuple[int, str, tuple, tuple]]:
    """Every limit line on the figure as (panel, label, x data, y data), for the tests."""
    found = []
    for panel, axis in enumerate(fig.axes):
        for line in axis.lines:
            if line.get_gid() == "limit":
                found.append((panel, line.get_label(), tuple(line.get_xdata()), tuple(line.get_ydata())))
    return found


def finish(fig, axes, path, lines=()):
    draw_limits(axes, lines)
    for axis in axes:
        if axis is axes[0] or axis.get_legend_handles_labels()[1]:
            axis.legend(fontsize=7)
    found = drawn_limits(fig)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return found


def draw_tc(data, path):
    fig, (axis,) = figure()
    for value, columns in data["curves"]:
        temp, vref = columns["temp-sweep"], columns["v(vref)"]
        rise = (vref - vref.min()) * 1e3
        line, = axis.plot(temp, rise, label=f"{label(value.where)}: {value.value:.1f} {value.unit}")
        axis.add_patch(plt.Rectangle((temp.min(), 0), np.ptp(temp), rise.max(),
                                     fill=False, linestyle=":", linewidth=0.8, edgecolor=line.get_color()))
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("VREF above its minimum (mV)")
    axis.set_title("VREF over temperature after trim, with its box")
    return finish(fig, [axis], path, data["limits"])


def draw_line(data, path):
    fig, (axis,) = figure()
    start = None
    largest = 0.0
    for value, columns in data["curves"]:
        # The line bench's transient dwells at 2.6 V and then ramps the supply up; the curve is the ramp from
        # the bottom of the supply range (less the 1 Ohm meter's drop) on.
        supply, vref = columns["v(vdd_pin)"], columns["v(vref)"]
        after_dwell = np.arange(supply.size) > np.flatnonzero(supply < LINE_DWELL_BELOW_V)[-1]
        rising = after_dwell & (supply >= LINE_RANGE_FROM_V)
        supply, vref = supply[rising], vref[rising]
        start = supply[0]
        axis.plot(supply, (vref - vref[0]) * 1e6, label=label(value.where))
        largest = max(largest, float(np.max(np.abs(vref - vref[0]))) * 1e6)

    # The change is tens of microvolts against a bound in millivolts, so the scale is linear up to
    # the curves and logarithmic beyond them
    axis.set_yscale("symlog", linthresh=10 ** math.ceil(math.log10(max(largest, 1.0))))
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel(f"VREF - VREF({start:.2f} V) (µV)")
    axis.set_title("VREF over supply, untrimmed")
    return finish(fig, [axis], path, data["limits"])


def draw_psrr(data, path):
    fig, (axis,) = figure()
    for value, columns in data["curves"]:
        axis.semilogx(columns["frequency"], columns["rejection_db"], label=label(value.where))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("PSRR, typical and worst points")
    return finish(fig, [axis], path, data["limits"])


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
    return finish(fig, [gain, phase], path, data["limits"])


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
    return finish(fig, [vref, lower], path, data["limits"])


def draw_samples(data, path):
    """Two histograms side by side; returns the counts and the limit lines drawn, for the tests."""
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
    tc.set_xlabel(f"Trimmed TC ({data['tc_unit']})")
    tc.set_title(f"Trimmed TC, {len(data['tc'])} samples", fontsize=9)
    for axis in (vref, tc):
        axis.grid(True, alpha=0.3)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    draw_limits([vref, tc], data["limits"])
    for axis in (vref, tc):
        if axis.get_legend_handles_labels()[1]:
            axis.legend(fontsize=6)
    found = drawn_limits(fig)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return {"vref": vref_counts, "tc": tc_counts, "model": model_counts, "limits": found}


def draw_noise(data, path):
    fig, (axis,) = figure()
    columns = data["columns"]
    axis.loglog(columns["frequency_hz"], columns["model_v_per_rthz"], label="model")
    axis.loglog(columns["frequency_hz"], columns["transistor_v_per_rthz"], "--", label="transistors")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (V/√Hz)")
    axis.set_title(f"Output noise density, {data['folder']}")
    return finish(fig, [axis], path, data["limits"])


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
    return finish(fig, [vref, difference], path, data["limits"])


READERS = {
    "tc": read_tc,
    "line": read_line,
    "psrr": read_psrr,
    "loop": read_loop,
    "power_on": read_power_on,
    "supply_dip": read_supply_dip,
    "ramp": read_ramp,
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
        report = read_report(run)
        limits = read_limits(report)
        values = read_values(run / "spec" / "values.csv")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plots = []
    for name in names:
        try:
            plots.append(READERS[name](run / "spec", values, limits))
        except PlotError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    lines = ["Generated by doc/plots.py; do not edit.", f"Run: {run}, verdict {report['verdict']}", f"Commit of the run: {commit}", ""]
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
