import math
import re

import numpy as np
import pytest

from hearef import model, model_bench, noise, trim, trim_bench
from hearef.model import ModelError
from hearef.trim_bench import BenchError

SATURATION_A = 1e-17
R1_OHM = 14e3
UNIT_OHM = 1e3
R2_BASE_UNITS = 125
TEMPS = np.array([-40.0, 27.0, 125.0])


# Ideal blocks: exponential PNPs, fixed resistors, sources of fixed ratio

def ideal_core(temps=TEMPS, r1=R1_OHM, r2_scale=1.0):
    currents = np.array(model_bench.CURRENTS_A)
    phi = np.array([model.thermal_voltage(temp) for temp in temps])
    unit = np.outer(np.ones_like(currents), phi) * np.log(np.outer(currents, np.ones_like(phi)) / SATURATION_A)
    group = unit - phi * math.log(8)
    shape = (currents.size, temps.size)
    taps = np.array([np.full(shape, (R2_BASE_UNITS + tap) * UNIT_OHM * r2_scale) for tap in range(model.TAPS)])
    return model.Core(temps, currents, unit, group, unit, np.full(shape, r1), taps)


def ideal_sources(temps=TEMPS, k_b=1.0, k_out=1.0):
    drive = np.arange(0.9, 2.0 + 1e-9, 0.01)
    current = 1e-6 * np.exp((drive - 1.0) / 0.3)
    pg = 3.3 - drive
    rows = np.ones((temps.size, 1))
    return model.Sources(temps, rows * pg, rows * current, rows * current * k_b, rows * current * k_out)


def flat_amplifier(temps=TEMPS, offset=0.0):
    pg = np.array([[1.8], [1.85], [1.9]]) * np.ones(temps.size)
    return model.Amplifier(temps, pg, np.full(pg.shape, offset))


def expected_vref(temp, tap=8, k_b=1.0, k_out=1.0, offset=0.0, r2_scale=1.0):
    phi = model.thermal_voltage(temp)
    current = (phi * math.log(8 / k_b) - offset) / (k_b * R1_OHM)
    output = k_out * current
    return phi * math.log(output / SATURATION_A) + output * (R2_BASE_UNITS + tap) * UNIT_OHM * r2_scale


# The equations

def test_ideal_blocks_give_ptat_plus_veb():
    solved = model.Model(ideal_core(), ideal_sources(), flat_amplifier())
    for temp in TEMPS:
        point = solved.solve(temp)
        phi = model.thermal_voltage(temp)
        assert point.current == pytest.approx(phi * math.log(8) / R1_OHM, rel=1e-9)
        v_eb = phi * math.log(point.current / SATURATION_A)
        ptat = phi * math.log(8) * (R2_BASE_UNITS + 8) * UNIT_OHM / R1_OHM
        assert point.vref[8] == pytest.approx(v_eb + ptat, abs=1e-9)


def test_ratios_and_offset_enter_as_written():
    solved = model.Model(ideal_core(), ideal_sources(k_b=1.02, k_out=0.98), flat_amplifier(offset=1e-3))
    for temp in TEMPS:
        point = solved.solve(temp)
        for tap in (0, 8, 15):
            assert point.vref[tap] == pytest.approx(expected_vref(temp, tap, 1.02, 0.98, 1e-3), abs=1e-9)


def test_r2_over_r1_doubled_shows():
    plain = model.Model(ideal_core(), ideal_sources(), flat_amplifier()).solve(27.0).vref[8]
    doubled = model.Model(ideal_core(r2_scale=2.0), ideal_sources(), flat_amplifier()).solve(27.0).vref[8]
    ptat = model.thermal_voltage(27.0) * math.log(8) * (R2_BASE_UNITS + 8) / 14
    assert doubled - plain == pytest.approx(ptat, rel=1e-6)
    assert doubled - plain > 0.4


def test_offset_sign_swapped_shows():
    # Vos is na - nb, so a positive offset takes the PTAT voltage off R1 and lowers VREF.
    raised = model.Model(ideal_core(), ideal_sources(), flat_amplifier(offset=-2e-3)).solve(27.0).vref[8]
    lowered = model.Model(ideal_core(), ideal_sources(), flat_amplifier(offset=2e-3)).solve(27.0).vref[8]
    gain = (R2_BASE_UNITS + 8) * UNIT_OHM / R1_OHM
    assert raised - lowered == pytest.approx(4e-3 * gain, rel=0.1)
    assert raised - lowered > 30e-3


def test_no_solution_inside_the_characterised_range_fails():
    with pytest.raises(ModelError, match="no solution"):
        model.Model(ideal_core(r1=3e3), ideal_sources(), flat_amplifier()).solve(27.0)


def test_current_outside_the_core_table_fails():
    core = ideal_core()
    with pytest.raises(ModelError, match="outside the characterised"):
        core.v_eb1(20e-6, 0)


def test_blocks_at_other_temperatures_fail():
    with pytest.raises(ModelError, match="other temperatures"):
        model.Model(ideal_core(), ideal_sources(temps=np.array([-40.0, 25.0, 125.0])), flat_amplifier())


@pytest.mark.parametrize("name", ["veb1", "r1"])
def test_nan_in_a_block_fails(name):
    core = ideal_core()
    values = {field: getattr(core, field) for field in ("veb1", "veb2", "veb3", "r1", "r_taps")}
    values[name] = values[name].copy()
    values[name][2, 1] = math.nan
    with pytest.raises(ModelError, match="nan"):
        model.Core(core.temps, core.currents, **values)


def test_sources_that_do_not_rise_with_drive_fail():
    sources = ideal_sources()
    flat = sources.i_a.copy()
    flat[1, 40:60] = flat[1, 40]
    broken = model.Sources(sources.temps, sources.pg, flat, flat, flat)
    with pytest.raises(ModelError, match="monotonically"):
        broken.k_b(3e-6, 1)


# Trim search and comparison

# R2 scaled 5% up puts code 2 at 1.2345 V, with codes 1 and 3 about 4 mV either side; 9% up puts
# code -3 at 1.2343 V. The ideal PNP has no bandgap, so VREF rises with temperature at every code
# and the box is set by the two ends.
@pytest.mark.parametrize("r2_scale, code", [(1.05, 2), (1.09, -3)])
def test_trim_search_of_the_model(r2_scale, code):
    temps = np.arange(-40.0, 126.0, 5.0)
    solved = model.Model(ideal_core(temps, r2_scale=r2_scale), ideal_sources(temps), flat_amplifier(temps))
    result = model.trimmed(solved.sweep())
    assert result.code == code

    tap = trim.code_to_tap(code)
    room = expected_vref(27.0, tap, r2_scale=r2_scale)
    assert result.vref_trimmed == pytest.approx(room, abs=2e-5)
    assert result.vref_untrimmed == pytest.approx(expected_vref(27.0, r2_scale=r2_scale), abs=2e-5)
    box = expected_vref(125.0, tap, r2_scale=r2_scale) - expected_vref(-40.0, tap, r2_scale=r2_scale)
    assert result.tc_ppm == pytest.approx(box / (room * 165) * 1e6, rel=1e-3)


def test_largest_difference_needs_the_same_temperatures():
    assert model.largest_difference([(0.0, 1.0), (5.0, 1.2)], [(0.0, 1.001), (5.0, 1.1995)]) == pytest.approx(1e-3)
    with pytest.raises(ModelError):
        model.largest_difference([(0.0, 1.0)], [(5.0, 1.0)])


# Block tables as the bench reads them

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


AMPLIFIER_COLUMNS = ["v(temp_probe)", "v(inn)", "v(inp)", "v(pg)", "v(pg_target)"]


def write_amplifier(path, temps, error, gate, common_mode=0.7):
    """An amplifier table with na - nb = error at every temperature."""
    write_table(path, AMPLIFIER_COLUMNS, [[temp, common_mode + error, common_mode, gate, gate] for temp in temps])


def write_blocks(folder, offset=0.0):
    temps = model_bench.temperatures()
    core = ideal_core(temps)
    for number, current in enumerate(model_bench.CURRENTS_A):
        names = ["v(temp_probe)", "v(na)", "v(nb)", "v(xcore.nq2)", "v(xcore.nq3)", *(f"v(tap{tap})" for tap in range(16))]
        nq2, nq3 = core.veb2[number], core.veb3[number]
        columns = [temps, core.veb1[number], nq2 + current * core.r1[number], nq2, nq3,
                   *(nq3 + current * core.r_taps[tap, number] for tap in range(16))]
        write_table(folder / f"core_{number}.txt", names, np.array(columns).T)

    sources = ideal_sources(temps)
    rows = []
    for index, temp in enumerate(temps):
        for point in range(sources.pg.shape[1]):
            rows.append([temp, sources.pg[index, point], sources.i_a[index, point], sources.i_b[index, point],
                         sources.i_out[index, point]])
    write_table(folder / "sources.txt", ["v(temp_probe)", "v(pg)", "i(vmeter_a)", "i(vmeter_b)", "i(vmeter_out)"], rows)

    for number, gate in enumerate((1.8, 1.85, 1.9)):
        error = offset + (gate - 1.85) / 1e5
        write_amplifier(folder / f"amplifier_{number}.txt", temps, error, gate)
    return temps


def read_blocks(folder, temps):
    return model.Model(model_bench.read_core(folder, temps), model_bench.read_sources(folder, temps),
                       model_bench.read_amplifier(folder, temps))


def test_block_tables_read_back(tmp_path):
    temps = write_blocks(tmp_path, offset=0.5e-3)
    point = read_blocks(tmp_path, temps).solve(25.0)
    offset = 0.5e-3 + (point.gate - 1.85) / 1e5
    assert point.vos == pytest.approx(offset, abs=1e-12)
    assert point.vref[8] == pytest.approx(expected_vref(25.0, offset=offset), abs=1e-8)


@pytest.mark.parametrize("name", ["core_3.txt", "sources.txt", "amplifier_1.txt"])
def test_missing_block_table_fails(tmp_path, name):
    temps = write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BenchError):
        read_blocks(tmp_path, temps)


@pytest.mark.parametrize("name", ["core_0.txt", "sources.txt", "amplifier_2.txt"])
def test_garbled_block_table_fails(tmp_path, name):
    temps = write_blocks(tmp_path)
    lines = (tmp_path / name).read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines))
    with pytest.raises(BenchError):
        read_blocks(tmp_path, temps)


def test_block_run_at_other_temperatures_fails(tmp_path):
    temps = write_blocks(tmp_path)
    with pytest.raises(BenchError, match="swept"):
        read_blocks(tmp_path, temps + 1)


@pytest.mark.parametrize("error", [0.35, -0.35])
def test_amplifier_out_of_its_linear_range_fails(tmp_path, error):
    temps = write_blocks(tmp_path)
    rows = [[temp, 0.7 + (error if temp > 100 else 1e-6), 0.7, 1.9, 1.9] for temp in temps]
    write_table(tmp_path / "amplifier_2.txt", AMPLIFIER_COLUMNS, rows)
    with pytest.raises(BenchError, match="mV at its input"):
        read_blocks(tmp_path, temps)


# The model's vos_mv and the trim bench's offset_mv both read na - nb.

@pytest.mark.parametrize("na_above_nb", [0.4e-3, -0.4e-3])
def test_input_error_has_one_sign_in_both_benches(tmp_path, na_above_nb):
    temps = write_blocks(tmp_path)
    for number, gate in enumerate((1.8, 1.85, 1.9)):
        write_amplifier(tmp_path / f"amplifier_{number}.txt", temps, na_above_nb, gate)
    point = read_blocks(tmp_path, temps).solve(25.0)
    assert point.vos == pytest.approx(na_above_nb, abs=1e-12)

    schedule = trim_bench.slots()
    time = np.linspace(0, schedule[-1].read + trim_bench.READ_MARGIN_S, 2001)
    table = {"time": time, "v(xdut.na)": np.full_like(time, 0.7 + na_above_nb), "v(xdut.nb)": np.full_like(time, 0.7)}
    assert trim_bench.search_offset(table, schedule) == pytest.approx(na_above_nb, abs=1e-12)


def test_model_holds_na_minus_nb_at_its_offset():
    solved = model.Model(ideal_core(), ideal_sources(k_b=1.01), flat_amplifier(offset=1.5e-3))
    point = solved.solve(27.0)
    core, index = solved.core, 1
    branch_b = point.k_b * point.current
    na = core.v_eb1(point.current, index)
    nb = branch_b * core.r1_at(branch_b, index) + core.v_eb2(branch_b, index)
    assert na - nb == pytest.approx(1.5e-3, abs=1e-9)


# Named changes

NETLIST = """.subckt hearef_pnp na nq2 nq3 VSS
xmpb a b c d sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14
.ends hearef_pnp
.subckt hearef_sources VDD VSS pg pcas na nb ntop
xmpa sa pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10
xmpb sb pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10
xmpo so pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10
.ends hearef_sources
"""


def test_width_change_touches_one_device_of_the_sources():
    changed = model_bench.changed_netlist(NETLIST, "xmpb", "width")
    assert "xmpb sb pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20.4 l=14 ad=10" in changed
    assert "xmpb a b c d sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14" in changed
    assert changed.count("w=20.4") == 1


def test_threshold_change_puts_a_source_in_the_gate():
    changed = model_bench.changed_netlist(NETLIST, "xmpo", "threshold")
    assert "xmpo so pg_shifted VDD VDD" in changed
    assert "vxmpo_shift pg_shifted pg 0.003" in changed


def test_change_of_a_missing_device_fails():
    with pytest.raises(BenchError, match="not one"):
        model_bench.changed_netlist(NETLIST, "xmpx", "width")


# Noise

def test_noise_adds_powers_by_gain():
    frequency = np.logspace(1, 5, 81)
    spectra = {name: noise.Spectrum(frequency, np.full(frequency.size, 1e-9)) for name in noise.SOURCES}
    gain = {name: 1.0 for name in noise.SOURCES}
    gain["v_os"] = 10.0
    _, total, power = noise.combine(gain, spectra)
    assert total == pytest.approx(np.full(frequency.size, 1e-9 * math.sqrt(100 + 8)))
    assert power["amplifier"] == pytest.approx(np.full(frequency.size, 1e-16))
    assert noise.rms(frequency, np.full(frequency.size, 1e-9)) == pytest.approx(1e-9 * math.sqrt(1e5 - 10))


def test_noise_missing_source_fails():
    frequency = np.logspace(1, 5, 81)
    spectra = {name: noise.Spectrum(frequency, np.ones(frequency.size)) for name in noise.SOURCES if name != "v_q2"}
    with pytest.raises(ModelError, match="v_q2"):
        noise.combine({name: 1.0 for name in noise.SOURCES}, spectra)


def test_noise_on_another_grid_fails():
    frequency = np.logspace(1, 5, 81)
    spectra = {name: noise.Spectrum(frequency, np.ones(frequency.size)) for name in noise.SOURCES}
    spectra["i_b"] = noise.Spectrum(np.logspace(1, 5, 41), np.ones(41))
    with pytest.raises(ModelError, match="grid"):
        noise.combine({name: 1.0 for name in noise.SOURCES}, spectra)


def test_noise_gains_of_ideal_blocks():
    temps = np.array([25.0, 30.0])
    solved = model.Model(ideal_core(temps), ideal_sources(temps), flat_amplifier(temps))
    gain = noise.gains(solved, 25.0)
    ratio = (R2_BASE_UNITS + 8) * UNIT_OHM / R1_OHM
    assert gain["v_r2"] == pytest.approx(1.0, rel=1e-6)
    assert gain["v_q3"] == pytest.approx(1.0, rel=1e-6)
    assert gain["v_os"] == pytest.approx(gain["v_r1"], rel=1e-6)
    assert gain["v_os"] == pytest.approx(-(ratio + 1 / math.log(8)), rel=0.01)


@pytest.mark.parametrize("temp, corner", [(-40.0, "ss_cold"), (125.0, "ff_hot"), (27.0, "tt")])
def test_noise_decks_run_at_the_corner_temperature(tmp_path, temp, corner):
    run = trim_bench.Settings(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 3.3, corner, temp)
    decks = [noise.core_deck(run, (3e-6, 3e-6, 3e-6)), noise.sources_deck(run, 1.5, (0.7, 0.7, 1.3)),
             noise.amplifier_deck(run, 0.7, 1.5), noise.whole_deck(run)]
    for deck in decks:
        assert re.findall(r"(?m)^\.temp\s+(\S+)\s*$", deck) == [f"{temp:g}"]


def test_noise_operating_point_follows_the_temperature():
    temps = np.array([-40.0, 25.0, 30.0, 125.0])
    solved = model.Model(ideal_core(temps), ideal_sources(temps), flat_amplifier(temps))
    for temp in (-40.0, 27.0, 125.0):
        point = noise.operating_point(solved, temp)
        assert point["current"] == pytest.approx(model.thermal_voltage(temp) * math.log(8) / R1_OHM, rel=1e-9)
    with pytest.raises(ModelError, match="outside"):
        noise.operating_point(solved, 130.0)


def test_noise_bench_takes_gains_at_the_noise_temperature(tmp_path, monkeypatch):
    temps = np.array([-40.0, 25.0, 30.0, 125.0])
    solved = model.Model(ideal_core(temps), ideal_sources(temps), flat_amplifier(temps))
    run = trim_bench.Settings(tmp_path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 2.7, "ss_cold", -40.0)
    decks, gain_temps = {}, []
    frequency = np.logspace(1, 5, 81)

    def gains_at(solved_model, temp):
        gain_temps.append(temp)
        return {name: 1.0 for name in noise.SOURCES}

    monkeypatch.setattr(noise, "run_deck", lambda run, name, deck: decks.setdefault(name, deck))
    monkeypatch.setattr(noise, "read_spectrum", lambda run, name: noise.Spectrum(frequency, np.full(81, 1e-9)))
    monkeypatch.setattr(noise, "gains_between", gains_at)
    noise.measure(run, solved)

    assert gain_temps == [-40.0]
    current = float(re.search(r"(?m)^ia 0 na dc (\S+)", decks["noise_core"])[1])
    assert current == pytest.approx(model.thermal_voltage(-40.0) * math.log(8) / R1_OHM, rel=1e-5)
    assert all(re.search(r"(?m)^\.temp -40$", deck) for deck in decks.values())


def test_xti_step_of_q1_moves_veb1_by_its_formula():
    core = ideal_core()
    stepped = model.with_q1_xti_step(core, 0.0115, 30.0)
    for index, temp in enumerate(TEMPS):
        expected = -model.thermal_voltage(temp) * 0.0115 * math.log((temp + 273.15) / 303.15)
        assert stepped.veb1[:, index] - core.veb1[:, index] == pytest.approx(np.full(core.currents.size, expected))
    assert np.array_equal(stepped.veb2, core.veb2)


def test_equal_ratios_remove_the_branch_errors():
    solved = model.Model(ideal_core(), model.equal_ratios(ideal_sources(k_b=1.03, k_out=0.97)), flat_amplifier())
    assert solved.solve(27.0).vref[8] == pytest.approx(expected_vref(27.0), abs=1e-9)
