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


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)]
    lines += [" ".join(f"{number:.10e}" for number in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def folder(spec, bench, where):
    return spec / bench / where.replace("=", "_").replace(" ", "_")


def make_run(root, model=True, noise=True):
    """A run folder with one or three points a bench, curves of the right shape and values.csv."""
    run = root / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "hearef", "verdict": "OPEN"}))
    (run / "commit.txt").write_text("3778325 plus uncommitted changes\n")
    rows = []

    temp = np.arange(-40.0, 126.0, 5.0)
    for index, corner in enumerate(CORNERS):
        where = f"{corner} vdd=3.3"
        rows.append(["tc_trimmed", where, 25.0 + index, "ppm/C"])
        vref = 1.235 - 2e-7 * (temp - 40 - 10 * index) ** 2
        write_table(folder(spec, "trim", where) / "tc.txt", ["temp-sweep", "v(vref)", "i(vmeter)"],
                    [temp, vref, np.full_like(temp, 32e-6)])

    supply = np.arange(2.7, 5.5001, 0.05)
    for corner in ("tt", "ff_hot"):
        for temp_c in (-40, 125):
            where = f"{corner} temp={temp_c}"
            rows.append(["line_regulation", where, 0.05, "mV"])
            write_table(folder(spec, "line", where) / "line.txt", ["v-sweep", "v(vref)"],
                        [supply, 1.234 + 2e-5 * (supply - 2.7)])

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
    for corner in CORNERS:
        where = f"{corner} vdd=3.3"
        rows.append(["dip_peak", where, 30.0, "%"])
        write_table(folder(spec, "supply_dip", where) / "supply_dip.txt", ["time", "v(vref)", "v(supply)"],
                    [time, np.full_like(time, 1.234), np.where((time > 100e-6) & (time < 130e-6), 1.5, 3.3)])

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
    plot = plots.read_samples(run / "spec", values)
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
