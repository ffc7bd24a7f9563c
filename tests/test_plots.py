import csv
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

loader = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plots)

CORNERS = ("tt", "ss_cold", "ff_hot")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
VREF_SAMPLES = [1.2351, 1.2363, 1.2349, 1.2338, 1.2369]
TC_SAMPLES = [21.5, 20.9, 41.1, 26.9, 29.5]
MODEL_TC_SAMPLES = [24.0, 22.5, 38.0, 30.1, 27.7]
BOUNDS = {
    "vref_typical": "at least 1.2165, at most 1.2535",
    "tc_trimmed": "at most 70",
    "line_regulation": "at most 5",
    "psrr_1k": "at least 50",
    "psrr_100k": "at least 30",
    "phase_margin": "at least 50",
    "startup": "at most 50",
    "startup_peak": "at most 5",
    "supply_current_margin": "at most 28",
    "supply_current_corners": "at most 40",
    "dip_peak": "at most 5",
    "ramp_peak": "at most 5",
    "ramp_peak_slow": "at most 5",
    "trim_accuracy": "at least 1.22265, at most 1.24735",
    "tc_trimmed_samples": "at most 70",
    "tc_trimmed_mismatch": "at most 90",
    "model_agreement": "at most 1",
}


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)]
    lines += [" ".join(f"{number:.10e}" for number in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def folder(spec, bench, where):
    return spec / bench / where.replace("=", "_").replace(" ", "_")


def report(bounds):
    items = [{"name": row, "status": "pass", "text": f"1.0 ({bound}) at tt"} for row, bound in bounds.items()]
    items.append({"name": "corners", "status": "pass", "text": "tt, ss_cold, ff_hot"})
    return {"name": "hearef", "verdict": "OPEN", "checks": {"spec": {"status": "pass", "items": items}}}


def make_run(root, model=True, noise=True):
    """A run folder with one or three points a bench, curves of the right shape and values.csv."""
    run = root / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(report(BOUNDS)))
    (run / "commit.txt").write_text("3778325 plus uncommitted changes\n")
    rows = []

    temp = np.arange(-40.0, 126.0, 5.0)
    for index, corner in enumerate(CORNERS):
        where = f"{corner} vdd=3.3"
        rows.append(["tc_trimmed", where, 25.0 + index, "ppm/C"])
        vref = 1.235 - 2e-7 * (temp - 40 - 10 * index) ** 2
        write_table(folder(spec, "trim", where) / "tc.txt", ["temp-sweep", "v(vref)", "i(vmeter)"],
                    [temp, vref, np.full_like(temp, 32e-6)])

    # The line bench's transient: 2.6 V before its ramp, then 2.7 V to 5.5 V from 217.2 us to 700 us
    time = np.linspace(0, 700e-6, 701)
    supply = np.where(time < 217.2e-6, 2.6, 2.7 + (time - 217.2e-6) * (2.8 / 482.8e-6))
    for corner in ("tt", "ff_hot"):
        for temp_c in (-40, 125):
            where = f"{corner} temp={temp_c}"
            rows.append(["line_regulation", where, 0.05, "mV"])
            write_table(folder(spec, "line", where) / "line.txt", ["time", "v(vdd_pin)", "v(vref)"],
                        [time, supply, 1.234 + 2e-5 * (supply - 2.7)])

    frequency = np.logspace(1, 7, 61)
    for vdd, at_1k, at_100k in ((2.7, 72.8, 33.8), (3.3, 75.9, 35.9)):
        where = f"tt vdd={vdd}"
        rows += [["psrr_1k", where, at_1k, "dB"], ["psrr_100k", where, at_100k, "dB"]]
        write_table(folder(spec, "psrr", where) / "psrr.txt", ["frequency", "rejection_db"],
                    [frequency, at_1k + 20 - 10 * np.log10(frequency)])

    frequency = np.logspace(0, 9, 91)
    for where, margin in (("tt vdd=3.3", 75.4), ("ff_hot vdd=5.5", 71.0), ("ss_cold vdd=2.7", 80.6)):
        rows.append(["phase_margin", where, margin, "deg"])
        write_table(folder(spec, "loop", where) / "loop.txt", ["frequency", "loop_db", "loop_deg"],
                    [frequency, 95 - 20 * np.log10(frequency), -90 - 10 * np.log10(frequency)])

    time = np.linspace(0, 150e-6, 301)
    for vdd in (2.7, 3.3, 5.5):
        where = f"tt vdd={vdd}"
        rows.append(["startup_peak", where, 0.1, "%"])
        write_table(folder(spec, "power_on", where) / "power_on.txt", ["time", "v(vref)", "i(vmeter)"],
                    [time, 1.234 * (1 - np.exp(-time / 10e-6)), 32e-6 * (1 - np.exp(-time / 5e-6))])

    time = np.linspace(0, 400e-6, 401)
    for index, corner in enumerate(CORNERS):
        for edge in ("1u", "10u"):
            where = f"{corner} edge={edge}"
            rows.append(["dip_peak", where, 3.0 + index, "%"])
            write_table(folder(spec, "supply_dip", where) / "supply_dip.txt", ["time", "v(vref)", "v(supply)"],
                        [time, np.full_like(time, 1.234), np.where((time > 100e-6) & (time < 130e-6), 1.5, 3.3)])

    for row, ramp, supplies in (("ramp_peak", "100u", (2.7, 5.5)), ("ramp_peak_slow", "1m", (2.7,))):
        time = np.linspace(0, float(ramp.replace("u", "e-6").replace("m", "e-3")) + 60e-6, 201)
        for index, corner in enumerate(CORNERS):
            for vdd in supplies:
                where = f"{corner} vdd={vdd} ramp={ramp}"
                rows.append([row, where, 0.5 + index, "%"])
                write_table(folder(spec, "ramp", where) / "ramp.txt", ["time", "v(vref)", "v(supply)"],
                            [time, 1.234 * (1 - np.exp(-time / 20e-6)), np.minimum(time / time[-1] * 1.2, 1) * vdd])

    rows += [["trim_accuracy", f"tt vdd=3.3 sample {number}", value, "V"] for number, value in enumerate(VREF_SAMPLES, 1)]
    rows += [["tc_trimmed_samples", f"tt vdd=3.3 sample {number}", value, "ppm/C"]
             for number, value in enumerate(TC_SAMPLES, 1)]
    rows.append(["untrimmed_sigma", "tt vdd=3.3, sigma of 5 samples", 0.0055, "V"])
    if model:
        rows += [["tc_trimmed_mismatch", f"tt vdd=3.3 sample {number}", value, "ppm/C"]
                 for number, value in enumerate(MODEL_TC_SAMPLES, 1)]
        rows.append(["model_agreement", "tt", 0.14, "mV"])
        write_table(spec / "model" / "tt" / "model_sweep.txt", ["temp_c", "model_code0_v", "transistor_code0_v"],
                    [temp, 1.234 - 2e-7 * (temp - 45) ** 2, 1.234 - 2e-7 * (temp - 45) ** 2 + 1e-4])

    if noise:
        frequency = np.logspace(1, 5, 41)
        write_table(spec / "model" / "tt" / "noise_density.txt", plots.NOISE_HEADER,
                    [frequency, 1e-6 / np.sqrt(frequency), 1.1e-6 / np.sqrt(frequency)])

    with open(spec / "values.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(plots.VALUES_HEADER)
        table.writerows(row + ["schematic"] for row in rows)
    return run


def draw(run, out, *extra):
    return plots.main(["--run", str(run), "--out", str(out), *extra])


def limits_of(run):
    return plots.read_limits(json.loads((run / "report.json").read_text()))


# Whole runs

def test_every_plot_is_drawn(tmp_path, capsys):
    run = make_run(tmp_path)
    out = tmp_path / "plots"
    assert draw(run, out) == 0
    for name in plots.READERS:
        png = out / f"{name}.png"
        assert png.read_bytes().startswith(PNG_MAGIC)
        assert 5_000 < png.stat().st_size < 150_000
    record = (out / "run.txt").read_text()
    assert "doc/plots.py" in record
    assert "3778325 plus uncommitted changes" in record
    assert "verdict OPEN" in record
    assert "trim/ss_cold_vdd_3.3/tc.txt" in record
    assert "model/tt/noise_density.txt" in record
    assert "model/tt/model_sweep.txt" in record
    assert "5 of tc_trimmed_mismatch" in capsys.readouterr().out


def test_samples_drawn_without_the_model(tmp_path, capsys):
    run = make_run(tmp_path, model=False)
    out = tmp_path / "plots"
    assert draw(run, out, "--plots", "samples") == 0
    assert "no tc_trimmed_mismatch" in capsys.readouterr().out


def test_missing_model_sweep_fails(tmp_path, capsys):
    run = make_run(tmp_path, model=False)
    assert "model/tt/model_sweep.txt is missing" in fails(run, tmp_path, capsys, "--plots", "model")


def test_script_runs_from_any_folder(tmp_path):
    make_run(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--run", "run", "--out", "plots"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "plots" / "samples.png").is_file()
    assert "Run: run, verdict OPEN" in (tmp_path / "plots" / "run.txt").read_text()


# Broken runs

def fails(run, tmp_path, capsys, *extra):
    """Runs the script on a broken run; it must fail, write nothing and say why."""
    out = tmp_path / "plots"
    assert draw(run, out, *extra) == 1
    assert not out.exists()
    return capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "line" / "ff_hot_temp_125" / "line.txt").unlink()
    error = fails(run, tmp_path, capsys)
    assert "line: " in error and "ff_hot_temp_125/line.txt is missing" in error


def test_missing_point_folder_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "loop" / "ss_cold_vdd_2.7" / "loop.txt").unlink()
    (run / "spec" / "loop" / "ss_cold_vdd_2.7").rmdir()
    assert "values.csv has loop at ss_cold vdd=2.7" in fails(run, tmp_path, capsys)


@pytest.mark.parametrize("bad", ["1.0e+03 garbled", "", "1.0e+03 nan"])
def test_garbled_table_line_fails(tmp_path, capsys, bad):
    run = make_run(tmp_path)
    path = run / "spec" / "psrr" / "tt_vdd_3.3" / "psrr.txt"
    lines = path.read_text().split("\n")
    lines[5] = bad
    path.write_text("\n".join(lines))
    error = fails(run, tmp_path, capsys)
    assert "psrr: " in error and str(path) in error


def test_missing_column_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    path = run / "spec" / "power_on" / "tt_vdd_5.5" / "power_on.txt"
    path.write_text(path.read_text().replace("i(vmeter)", "i(vsupply)", 1))
    assert "has no column i(vmeter)" in fails(run, tmp_path, capsys)


@pytest.mark.parametrize("value", ["", "n/a", "nan"])
def test_garbled_values_line_fails(tmp_path, capsys, value):
    run = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tc_trimmed,ss_cold vdd=3.3,26.0,", f"tc_trimmed,ss_cold vdd=3.3,{value},"))
    assert "line 3 of" in fails(run, tmp_path, capsys)


def test_missing_commit_record_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "commit.txt").unlink()
    assert "commit.txt is missing" in fails(run, tmp_path, capsys)


def test_partial_run_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "PARTIAL"}))
    assert "partial run" in fails(run, tmp_path, capsys)


# Samples

def test_samples_are_read_exactly(tmp_path):
    run = make_run(tmp_path, model=True)
    values = plots.read_values(run / "spec" / "values.csv")
    vref, unit = plots.sample_values(values, "trim_accuracy")
    assert unit == "V"
    assert vref.tolist() == VREF_SAMPLES
    plot = plots.read_samples(run / "spec", values, limits_of(run))
    assert plot.data["tc"].tolist() == TC_SAMPLES
    assert plot.data["model"].tolist() == MODEL_TC_SAMPLES

    counts = plot.draw(plot.data, tmp_path / "samples.png")
    assert [counts[name].sum() for name in ("vref", "tc", "model")] == [5, 5, 5]


def test_samples_in_any_order(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    lines = path.read_text().split("\n")
    samples = [line for line in lines if line.startswith("trim_accuracy,")]
    others = [line for line in lines if not line.startswith("trim_accuracy,")]
    path.write_text("\n".join(others[:1] + samples[::-1] + others[1:]))
    vref, _ = plots.sample_values(plots.read_values(path), "trim_accuracy")
    assert vref.tolist() == VREF_SAMPLES


@pytest.mark.parametrize("old, new, message", [
    ("sample 4,", "sample 6,", "numbered [1, 2, 3, 5, 6], not 1 to 5"),
    ("sample 3,", "sample 2,", "sample 2 of trim_accuracy twice"),
], ids=["gap", "twice"])
def test_sample_numbering_is_checked(tmp_path, capsys, old, new, message):
    run = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(f"trim_accuracy,tt vdd=3.3 {old}", f"trim_accuracy,tt vdd=3.3 {new}"))
    error = fails(run, tmp_path, capsys, "--plots", "samples")
    assert "samples: " in error and message in error


# Noise density

def test_noise_density_reader(tmp_path):
    path = tmp_path / "noise_density.txt"
    path.write_text("frequency_hz model_v_per_rthz transistor_v_per_rthz\n"
                    "10 3.1e-7 3.3e-7\n100 1.0e-7 1.1e-7\n1000 4.0e-8 4.2e-8\n")
    columns = plots.read_noise_density(path)
    assert columns["frequency_hz"].tolist() == [10, 100, 1000]
    assert columns["transistor_v_per_rthz"].tolist() == [3.3e-7, 1.1e-7, 4.2e-8]


@pytest.mark.parametrize("text, message", [
    ("frequency model transistor\n10 1e-7 1e-7\n100 1e-7 1e-7\n", "not the header"),
    ("frequency_hz model_v_per_rthz transistor_v_per_rthz\n10 1e-7 1e-7\n100 1e-7\n", "line 3"),
    ("frequency_hz model_v_per_rthz transistor_v_per_rthz\n10 1e-7 1e-7\n100 0 1e-7\n", "at or below zero"),
])
def test_noise_density_reader_rejects(tmp_path, text, message):
    path = tmp_path / "noise_density.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_noise_density(path)


def test_missing_noise_fails_when_asked(tmp_path, capsys):
    run = make_run(tmp_path, noise=False)
    error = fails(run, tmp_path, capsys, "--plots", "tc,noise")
    assert "noise: " in error and "noise_density.txt is missing" in error


# Limits

def test_limits_are_read_from_the_report():
    limits = plots.read_limits(report({
        "psrr_1k": "at least 50",
        "startup": "at most 50",
        "trim_accuracy": "at least 1.22265, at most 1.24735",
    }))
    assert limits["psrr_1k"] == plots.Limit("psrr_1k", 50.0, None)
    assert limits["startup"] == plots.Limit("startup", None, 50.0)
    assert limits["trim_accuracy"] == plots.Limit("trim_accuracy", 1.22265, 1.24735)
    assert "corners" not in limits


def test_signoff_item_text_is_read():
    text = {"checks": {"spec": {"items": [
        {"name": "psrr_1k", "text": "72.8 dB (at least 50) at ff_hot vdd=2.7; 9 values from 72.8 to 76"},
        {"name": "untrimmed_sigma", "text": "0.0056 V at tt vdd=3.3, sigma of 30 samples"},
        {"name": "pair_offset_mean", "text": "-0.16 mV (at least -0.5, at most 0.5) at tt vdd=3.3, mean of 30 samples"},
    ]}}}
    limits = plots.read_limits(text)
    assert limits == {"psrr_1k": plots.Limit("psrr_1k", 50.0, None),
                      "pair_offset_mean": plots.Limit("pair_offset_mean", -0.5, 0.5)}


def test_stretch_row_limit_is_read_from_its_note():
    # signoff reports a stretch row in a note of the spec check, not as an item
    text = {"checks": {"spec": {"items": [
        {"name": "psrr_1k", "text": "59.3 dB (at least 50) at ff_hot vdd=2.7"},
    ], "notes": [
        "line_regulation: the bench sweeps its own supply from 2.7 V to 5.5 V at both ends of the temperature range",
        "stretch row psrr_100k, met on the schematic: 34.15344 dB (at least 30) at ff_hot vdd=2.7; 9 values from 34.153 to 39.589",
        "stretch row untrimmed_sigma, measured on the schematic: 0.0057379 V (no limit) at tt vdd=3.3, sigma of 30 samples",
    ]}}}
    limits = plots.read_limits(text)
    assert limits == {"psrr_1k": plots.Limit("psrr_1k", 50.0, None),
                      "psrr_100k": plots.Limit("psrr_100k", 30.0, None)}


@pytest.mark.parametrize("bound, message", [
    ("at least fifty", "not a number"),
    ("at least nan", "the bound nan"),
], ids=["word", "nan"])
def test_garbled_limit_fails(tmp_path, capsys, bound, message):
    run = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps(report(BOUNDS | {"phase_margin": bound})))
    assert message in fails(run, tmp_path, capsys, "--plots", "loop")


def test_report_without_spec_items_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    assert "no items of the spec check" in fails(run, tmp_path, capsys, "--plots", "loop")


def test_missing_limit_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    bounds = {row: bound for row, bound in BOUNDS.items() if row != "phase_margin"}
    (run / "report.json").write_text(json.dumps(report(bounds)))
    assert "judges no row phase_margin" in fails(run, tmp_path, capsys, "--plots", "loop")


def test_limit_on_the_wrong_side_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps(report(BOUNDS | {"phase_margin": "at most 50"})))
    assert "phase_margin with no 'at least' bound" in fails(run, tmp_path, capsys, "--plots", "loop")


def drawn(run, tmp_path, name):
    values = plots.read_values(run / "spec" / "values.csv")
    plot = plots.READERS[name](run / "spec", values, limits_of(run))
    found = plot.draw(plot.data, tmp_path / f"{name}.png")
    return found["limits"] if name == "samples" else found


def test_every_plot_but_noise_draws_a_labelled_dashed_limit(tmp_path):
    run = make_run(tmp_path)
    for name in plots.READERS:
        found = drawn(run, tmp_path, name)
        if name == "noise":
            assert found == []
            continue
        assert found, name
        assert any(label and not label.startswith("_") for _, label, _, _ in found), name


def test_limit_lines_sit_at_the_bounds(tmp_path):
    run = make_run(tmp_path)
    loop = drawn(run, tmp_path, "loop")
    assert loop == [(1, "phase_margin: at least 50 deg", (0, 1), (-130.0, -130.0))]

    model = drawn(run, tmp_path, "model")
    assert sorted(line[3][0] for line in model) == [-1.0, 1.0]

    power_on = {label: (panel, x, y) for panel, label, x, y in drawn(run, tmp_path, "power_on")}
    assert power_on["startup: settled within 50 µs"] == (0, (50.0, 50.0), (0, 1))
    assert power_on["supply_current_margin: at most 28 µA at 3.3 V"][2] == (28.0, 28.0)
    assert power_on["supply_current_corners: at most 40 µA"][2] == (40.0, 40.0)
    peak = power_on["startup_peak: at most 5% above settled"][2][0]
    assert peak == pytest.approx(1.05 * 1.234, rel=1e-4)

    psrr = {label: (x, y) for _, label, x, y in drawn(run, tmp_path, "psrr")}
    x, y = psrr["psrr_1k: at least 50 dB at 1 kHz"]
    assert y == (50.0, 50.0) and x[0] < 1e3 < x[1]

    samples = sorted((panel, x[0]) for panel, _, x, _ in drawn(run, tmp_path, "samples"))
    assert samples == [(0, 1.22265), (0, 1.24735), (1, 70.0), (1, 90.0)]

    # 70 ppm/C of VREF at 27 C over the 165 C of the range
    tc = drawn(run, tmp_path, "tc")
    vref_room = 1.235 - 2e-7 * (27 - 40) ** 2
    assert tc[0][3][0] == pytest.approx(70e-6 * vref_room * 165 * 1e3, rel=1e-3)


def test_ramp_rows_share_one_line(tmp_path):
    run = make_run(tmp_path)
    ramp = drawn(run, tmp_path, "ramp")
    assert [label for _, label, _, _ in ramp] == ["ramp_peak and ramp_peak_slow: at most 5% above settled"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_typical_and_highest_point_chosen(order):
    found = [plots.Value("dip_peak", where, value, "%") for where, value in
             (("tt edge=1u", 3.0), ("tt edge=10u", 3.5), ("ss_cold edge=1u", 4.2), ("ff_hot edge=10u", 4.9))][::order]
    chosen = plots.typical_and_worst(found)
    assert sorted(value.where for value in chosen[:2]) == ["tt edge=10u", "tt edge=1u"]
    assert [value.where for value in chosen[2:]] == ["ff_hot edge=10u"]


def test_typical_point_that_is_highest_is_drawn_once():
    found = [plots.Value("dip_peak", "tt edge=1u", 9.0, "%"), plots.Value("dip_peak", "ff_hot edge=1u", 2.0, "%")]
    assert [value.where for value in plots.typical_and_worst(found)] == ["tt edge=1u"]
