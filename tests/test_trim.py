import csv
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hearef import trim, trim_bench
from hearef.trim import TrimError
from hearef.trim_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "trim"


def read_case(name):
    with open(CASES / name, newline="") as handle:
        assert handle.readline().startswith("# Synthetic case")
        return list(csv.DictReader(handle))


def readings(name):
    return [(int(row["code"]), float(row["vref_v"])) for row in read_case(name)]


def sweep(name):
    return [(float(row["temp_c"]), float(row["vref_v"])) for row in read_case(name)]


# Code, bits and tap

@pytest.mark.parametrize("bits, code, tap", [("1000", -8, 0), ("1111", -1, 7), ("0000", 0, 8), ("0111", 7, 15)])
def test_bit_mapping(bits, code, tap):
    assert trim.bits_to_code(bits) == code
    assert trim.code_to_bits(code) == bits
    assert trim.code_to_tap(code) == tap
    assert trim.tap_to_code(tap) == code
    assert [trim.pin_level(code, pin) for pin in (3, 2, 1, 0)] == [int(bit) for bit in bits]


def test_every_code_round_trips():
    assert [trim.code_to_tap(trim.bits_to_code(trim.code_to_bits(code))) for code in trim.CODES] == list(range(16))


@pytest.mark.parametrize("bits", ["100", "10000", "10a0", "", None, 8])
def test_bad_bits_fail(bits):
    with pytest.raises(TrimError, match="four characters"):
        trim.bits_to_code(bits)


@pytest.mark.parametrize("code", [8, -9, True, 1.0, "0"])
def test_bad_code_fails(code):
    with pytest.raises(TrimError, match="trim code"):
        trim.code_to_bits(code)


@pytest.mark.parametrize("tap", [-1, 16, 2.0])
def test_bad_tap_fails(tap):
    with pytest.raises(TrimError, match="tap"):
        trim.tap_to_code(tap)


def test_bad_pin_fails():
    with pytest.raises(TrimError, match="TRIM4"):
        trim.pin_level(0, 4)


# Trim search

@pytest.mark.parametrize("name, answer", [
    ("nearest_lower.csv", 0),
    ("nearest_upper.csv", 1),
    ("nearest_falling.csv", -1),
    ("nearest_tie.csv", 0),
    ("nearest_tie_ends.csv", -8),
])
@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_nearest_code(name, answer, order):
    pairs = readings(name)
    if order == "reversed":
        pairs.reverse()
    assert trim.choose_code(pairs) == answer


def test_nearest_code_from_mapping():
    assert trim.choose_code(dict(readings("nearest_upper.csv")).items()) == 1


def test_missing_code_fails():
    pairs = [pair for pair in readings("nearest_lower.csv") if pair[0] != 3]
    with pytest.raises(TrimError, match="code.* 3"):
        trim.choose_code(pairs)


def test_duplicate_code_fails():
    pairs = readings("nearest_lower.csv")
    with pytest.raises(TrimError, match="given twice"):
        trim.choose_code(pairs + [pairs[4]])


@pytest.mark.parametrize("value, message", [
    (math.nan, "nan"),
    (math.inf, "inf"),
    ("1.23x", "not a number"),
    (None, "not a number"),
    (0.0, "outside"),
    (1.9, "outside"),
])
def test_bad_vref_fails(value, message):
    pairs = dict(readings("nearest_lower.csv"))
    pairs[-2] = value
    with pytest.raises(TrimError, match=message):
        trim.choose_code(pairs.items())


def test_unknown_code_fails():
    with pytest.raises(TrimError, match="outside"):
        trim.choose_code(readings("nearest_lower.csv") + [(8, 1.235)])


# Code steps

STEP_V = 3.9e-3


def ladder(steps, start=1.2):
    """(code, VREF) pairs from code -8 upwards, each step as given."""
    pairs = [(trim.CODES[0], start)]
    for code, step in zip(trim.CODES[1:], steps):
        pairs.append((code, pairs[-1][1] + step))
    return pairs


def uneven_steps():
    steps = [STEP_V] * 15
    steps[3] = 2.5e-3
    steps[11] = 5.0e-3
    return steps


def test_code_steps_known_answer():
    found = trim.code_steps(ladder(uneven_steps()))
    assert list(found) == list(trim.CODES[:-1])
    assert found[-5] == pytest.approx(2.5e-3, abs=1e-12)
    assert found[3] == pytest.approx(5.0e-3, abs=1e-12)
    assert found[0] == pytest.approx(STEP_V, abs=1e-12)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_step_range_uneven(order):
    pairs = ladder(uneven_steps())
    if order == "reversed":
        pairs.reverse()
    assert trim.step_range(pairs) == pytest.approx((2.5e-3, 5.0e-3), abs=1e-12)


def test_step_range_falling_ladder_is_negative():
    assert trim.step_range(ladder([-STEP_V] * 15, start=1.3)) == pytest.approx((-STEP_V, -STEP_V), abs=1e-12)


def test_swapped_decode_shows_in_steps():
    # TRIM0 and TRIM1 swapped at the tree: code c reads the tap whose bits 0 and 1 are those of c + 8 exchanged.
    def swapped(tap):
        return (tap & ~3) | ((tap & 1) << 1) | ((tap >> 1) & 1)

    pairs = [(code, 1.2 + STEP_V * swapped(code + 8)) for code in trim.CODES]
    intact = ladder([STEP_V] * 15)
    # The search lands on the same tap through another code, so only the steps show the fault.
    assert dict(pairs)[trim.choose_code(pairs)] == pytest.approx(dict(intact)[trim.choose_code(intact)], abs=1e-12)
    assert trim.step_range(pairs) == pytest.approx((-STEP_V, 2 * STEP_V), abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda pairs: [pair for pair in pairs if pair[0] != 5], "code.* 5"),
    (lambda pairs: pairs + [pairs[2]], "given twice"),
    (lambda pairs: pairs[:4] + [(pairs[4][0], math.nan)] + pairs[5:], "nan"),
    (lambda pairs: pairs[:4] + [(pairs[4][0], "1.21o")] + pairs[5:], "not a number"),
    (lambda pairs: pairs[:4] + [(pairs[4][0], 0.0)] + pairs[5:], "outside"),
    (lambda pairs: [("-8", pairs[0][1])] + pairs[1:], "trim code"),
    (lambda pairs: [], "no VREF"),
])
def test_bad_steps_fail(change, message):
    with pytest.raises(TrimError, match=message):
        trim.step_range(change(ladder([STEP_V] * 15)))


# Box temperature coefficient

# V = 1.2 + s (T - 27) - k (T - 27)^2 peaks at 27 + s / 2k and falls to the far
# end of the range, so the box is k x (distance to the far end)^2. The 5 C grid
# has no 27 C point, and the chord from 25 C to 30 C lies k x 2 x 3 below the curve.
CURVE_K = 1e-6
ROOM_BY_CHORD = 1.2 - CURVE_K * 2 * 3


@pytest.mark.parametrize("name, peak", [("tc_peak_40c.csv", 40), ("tc_peak_15c.csv", 15)])
def test_box_tc_closed_form(name, peak):
    far = max(peak + 40, 125 - peak)
    expected = CURVE_K * far ** 2 / (ROOM_BY_CHORD * 165) * 1e6
    assert trim.box_tc_ppm(sweep(name)) == pytest.approx(expected, rel=1e-9)


def test_box_tc_with_room_on_grid():
    temps = np.arange(-40, 126, 1.0)
    vrefs = 1.2 + 26e-6 * (temps - 27) - CURVE_K * (temps - 27) ** 2
    assert trim.box_tc_ppm(zip(temps, vrefs)) == pytest.approx(CURVE_K * 85 ** 2 / (1.2 * 165) * 1e6, rel=1e-9)


def test_box_tc_past_the_range():
    # A straight line is exact under interpolation, so the ends at -40 C and 125 C are known.
    temps = np.arange(-47, 131, 6.0)
    vrefs = 1.2 + 10e-6 * (temps - 27)
    assert trim.box_tc_ppm(zip(temps, vrefs)) == pytest.approx(10e-6 * 165 / (1.2 * 165) * 1e6, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[1:], "covers -35 C"),
    (lambda points: points[:-1], "to 120 C"),
    (lambda points: [points[0], points[2], points[1], *points[3:]], "strictly increasing"),
    (lambda points: [points[0], points[0], *points[1:]], "strictly increasing"),
    (lambda points: [*points[:5], (points[5][0], math.nan), *points[6:]], "nan"),
    (lambda points: [(-40.0, 1.2), (27.0, 1.21), (125.0, 1.2)], "fewer than"),
    (lambda points: [], "empty"),
    (lambda points: [*points[:5], (points[5][0], 0.0), *points[6:]], "at or below 0 V"),
])
def test_bad_sweep_fails(change, message):
    with pytest.raises(TrimError, match=message):
        trim.box_tc_ppm(change(sweep("tc_peak_40c.csv")))


# ngspice tables

def test_table_reads():
    table = trim.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(vref)", "i(vsupply)"]
    assert table["time"].tolist() == [0.0, 1e-6, 2e-6]
    assert table["v(vref)"].tolist() == [1.2, 1.25, 1.3]
    assert table["i(vsupply)"].tolist() == [-20e-6] * 3


@pytest.mark.parametrize("name, message", [
    ("table_short_row.txt", "line 5 "),
    ("table_text_line.txt", "line 4 "),
    ("table_blank_line.txt", "line 4 "),
    ("table_no_header.txt", "no header"),
    ("table_header_only.txt", "no data rows"),
    ("table_nan.txt", "nan"),
    ("table_empty.txt", "empty"),
    ("no_such_table.txt", "can't read"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(TrimError, match=message):
        trim.read_table(CASES / name)


# Bench checks

def search_table(vref_of_code, current=20e-6, error_of_code=lambda code: 0.8e-3):
    """A transient table that steps to each slot's VREF and input error 1 us after the slot starts."""
    schedule = trim_bench.slots()
    time = np.linspace(0, schedule[-1].read + trim_bench.READ_MARGIN_S, 20001)
    vref = np.zeros_like(time)
    error = np.zeros_like(time)
    for slot in schedule:
        vref[time >= slot.start + 1e-6] = vref_of_code(slot.code)
        error[time >= slot.start + 1e-6] = error_of_code(slot.code)
    nb = np.full_like(time, 0.62)
    return {"time": time, "v(vref)": vref, "i(vmeter)": np.full_like(time, current),
            "v(xdut.na)": nb + error, "v(xdut.nb)": nb}, schedule


def ramp(code):
    return 1.2 + 0.0066 * (code + 8)


def test_search_readings():
    table, schedule = search_table(ramp)
    found = trim_bench.search_readings(table, schedule)
    assert sorted(found) == list(trim.CODES)
    assert all(found[code] == pytest.approx(ramp(code), abs=1e-12) for code in trim.CODES)
    assert trim.choose_code(found.items()) == -3


def test_search_zero_current_fails():
    table, schedule = search_table(ramp, current=50e-9)
    with pytest.raises(BenchError, match="not in its working state"):
        trim_bench.search_readings(table, schedule)


def test_search_vref_outside_window_fails():
    table, schedule = search_table(lambda code: 0.05 if code == 5 else ramp(code))
    with pytest.raises(BenchError, match="code 5 "):
        trim_bench.search_readings(table, schedule)


def test_search_unsettled_slot_fails():
    table, schedule = search_table(ramp)
    slot = next(slot for slot in schedule if slot.code == -8)
    late = (table["time"] > slot.read - 1e-6) & (table["time"] <= slot.read + 1e-9)
    table["v(vref)"][late] += 1e-3
    with pytest.raises(BenchError, match="still moves"):
        trim_bench.search_readings(table, schedule)


def test_search_offset_known_answer():
    table, schedule = search_table(ramp, error_of_code=lambda code: -0.45e-3)
    assert trim_bench.search_offset(table, schedule) == pytest.approx(-0.45e-3, abs=1e-12)


def test_search_offset_moving_with_code_fails():
    table, schedule = search_table(ramp, error_of_code=lambda code: 1e-3 if code == 7 else 0.0)
    with pytest.raises(BenchError, match="across the trim codes"):
        trim_bench.search_offset(table, schedule)


def test_search_offset_loop_open_fails():
    table, schedule = search_table(ramp, error_of_code=lambda code: 0.3)
    with pytest.raises(BenchError, match="does not hold"):
        trim_bench.search_offset(table, schedule)


def test_search_offset_missing_net_fails():
    table, schedule = search_table(ramp)
    del table["v(xdut.nb)"]
    with pytest.raises(BenchError, match="no column v\\(xdut.nb\\)"):
        trim_bench.search_offset(table, schedule)


def test_tc_sweep_zero_current_fails():
    points = sweep("tc_peak_40c.csv")
    current = np.full(len(points), 20e-6)
    current[-1] = 1e-9
    table = {"temp-sweep": np.array([temp for temp, _ in points]), "v(vref)": np.array([vref for _, vref in points]),
             "i(vmeter)": current}
    with pytest.raises(BenchError, match="at 125 C"):
        trim_bench.tc_sweep(table)


def test_pin_waves():
    schedule = trim_bench.slots()
    assert [slot.code for slot in schedule[:2]] == [0, 1] and schedule[8].code == -8
    # TRIM3 rises once, at the step from 0111 to 1000.
    wave = trim_bench.pin_wave(3, schedule, 3.3)
    start = trim_bench.POWER_UP_S + 7 * trim_bench.SLOT_S
    assert wave == f"pwl(0 0 {start * 1e6:g}u 0 {(start + trim_bench.EDGE_S) * 1e6:.6g}u 3.3)"
    # TRIM0 changes at every one of the 15 code steps, two points each.
    assert trim_bench.pin_wave(0, schedule, 3.3).count("u ") == 30


def test_log_problems():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "vref_v = 1.235",
        "Error: unknown subckt: xdut.xtrim 1 2 hearef_trim",
        " meas tran settle when band=0.01 cross=last failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1.25e-20: trouble with node \"vref\"",
    ])
    problems = trim_bench.log_problems(log)
    assert len(problems) == 3 and problems[0].startswith("Error: unknown subckt")
    assert trim_bench.analysis_temperatures(log) == [27.0]


def test_settings_need_signoff(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        trim_bench.settings({}, tmp_path)
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "3.3V",
               "SIGNOFF_TEMP": "27"}
    with pytest.raises(BenchError, match="SIGNOFF_VDD .* not a number"):
        trim_bench.settings(environ, tmp_path)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP not set"):
        trim_bench.settings({**environ, "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": ""}, tmp_path)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP .* not a number"):
        trim_bench.settings({**environ, "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "hot"}, tmp_path)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is 150 C"):
        trim_bench.settings({**environ, "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "150"}, tmp_path)


# Running a deck

DECKS = Path(__file__).resolve().parent / "cases" / "decks"


def deck_run(folder):
    return trim_bench.Settings(folder, folder, folder / "header.spice", folder / "cells.spice", 3.3, "tt", 27.0)


def test_deck_known_answer(tmp_path):
    text = trim_bench.run_deck(deck_run(tmp_path), "divider", (DECKS / "divider.sp").read_text())
    assert trim_bench.analysis_temperatures(text)
    assert trim.read_table(tmp_path / "divider.txt")["v(mid)"][0] == pytest.approx(2.475, abs=1e-9)


def test_failing_deck_fails_loudly(tmp_path):
    with pytest.raises(BenchError, match="hearef_missing"):
        trim_bench.run_deck(deck_run(tmp_path), "unknown", (DECKS / "unknown_subcircuit.sp").read_text())
    assert (tmp_path / "unknown.log").is_file()


@pytest.mark.parametrize("stand_in, message", [("silent_crash", "exited with 3"), ("no_analysis", "ran no analysis")])
def test_ngspice_that_runs_nothing_fails(tmp_path, monkeypatch, stand_in, message):
    monkeypatch.setenv("PATH", f"{DECKS / stand_in}:{os.environ['PATH']}")
    with pytest.raises(BenchError, match=message):
        trim_bench.run_deck(deck_run(tmp_path), "divider", (DECKS / "divider.sp").read_text())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(BenchError, match="not installed"):
        trim_bench.run_deck(deck_run(tmp_path), "divider", (DECKS / "divider.sp").read_text())


def test_deck_has_no_limit_in_seconds(tmp_path, monkeypatch):
    calls = []

    def recorded(command, **options):
        calls.append(options)
        return subprocess.CompletedProcess(command, 0, "Doing analysis at TEMP = 27.000000\n", "")

    monkeypatch.setattr(trim_bench.subprocess, "run", recorded)
    trim_bench.run_deck(deck_run(tmp_path), "divider", (DECKS / "divider.sp").read_text())
    assert len(calls) == 1 and "timeout" not in calls[0]


def tc_printout(temps, rescued=()):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for index, celsius in enumerate(temps):
        if celsius in rescued:
            lines.append(f"tc_rescued {celsius:g}")
        lines += [f"tc_point {celsius:g}", f"point_vref = {1.23 + index * 1.2345678e-5:.10e}",
                  f"point_current = {2.5e-5 + index * 1e-8:.10e}"]
    return "\n".join(lines) + "\n"


def test_tc_table_reads_points_and_reports_rescued(tmp_path, capsys):
    temps = trim_bench.tc_temperatures()
    table = trim.read_table(trim_bench.tc_table(deck_run(tmp_path), tc_printout(temps, rescued=(-25.0,))))
    assert table["temp-sweep"].tolist() == temps
    assert table["v(vref)"][1] == pytest.approx(1.23 + 1.2345678e-5, abs=1e-9)
    assert "at -25 C the operating point was not the working state" in capsys.readouterr().err


def test_tc_table_with_a_missing_point_fails(tmp_path):
    temps = trim_bench.tc_temperatures()
    with pytest.raises(BenchError, match="printed 33 temperature points, not the 34"):
        trim_bench.tc_table(deck_run(tmp_path), tc_printout(temps[:10] + temps[11:]))


def test_tc_table_without_points_fails(tmp_path):
    with pytest.raises(BenchError, match="printed no temperature point"):
        trim_bench.tc_table(deck_run(tmp_path), "Doing analysis at TEMP = 27.000000\n")


def test_tc_deck_presets_the_code_and_reads_every_temperature(tmp_path):
    deck = trim_bench.tc_deck(deck_run(tmp_path), -1)
    assert "v(xdut.xtrim.sel3)=3.3" in deck and "v(xdut.xtrim.sel3_b)=0" in deck
    assert "foreach celsius -40 -35" in deck and " 125\n" in deck
    assert "tran 100n 150u" in deck
