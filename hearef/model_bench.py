"""Hearef's error model from block runs, run as a signoff command bench.

Three block decks characterise the core (forced branch currents), the sources
(pg swept, the core as their load) and the amplifier (pg held by a bench servo,
the sources and core as its load) over -40 C to 125 C. The model is solved from
those tables alone. At the nominal point the whole reference is then swept over
temperature too, plain and under three named changes made in both, and only
compared with the model.
"""

from __future__ import annotations

import dataclasses
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hearef import model, noise, trim
from hearef.trim_bench import (AMP_PARENT, CORE_PARENT, DC_OPTIONS, TAP_NODES, BenchError, Settings,
                               amplifier_instance, block_includes, column, control_block, input_error,
                               read_bench_table, run_command_bench, run_deck, temperature_sweep)

TEMP_STEP_C = 5
CURRENTS_A = (1.5e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8.5e-6)
GATE_DRIVE_V = (0.9, 2.0, 0.01)
PG_SHIFTS_V = (-0.03, 0.0, 0.03)
OFFSET_LIMIT_V = 20e-3

# Deterministic changes made by name in both the block decks and the whole reference
# Q1's XTI step of one sigma against the Q2 group, from the kit's reference temperature
Q1_XTI_STEP = 0.0115
PNP_REFERENCE_C = 30.0

WIDER = 1.02
THRESHOLD_SHIFT_V = 3e-3
NAMED_CHANGES = {
    "r1_branch_wide": ("xmpb", "width"),
    "output_wide": ("xmpo", "width"),
    "output_vth": ("xmpo", "threshold"),
}


def temperatures() -> np.ndarray:
    low, high = trim.TEMP_RANGE_C
    return np.arange(low, high + TEMP_STEP_C / 2, TEMP_STEP_C)


def _temp_sweep() -> str:
    low, high = trim.TEMP_RANGE_C
    return f"dc temp {low:g} {high:g} {TEMP_STEP_C:g}"


# Netlist changes

def _subcircuit_span(text: str, name: str) -> tuple[int, int]:
    start = re.search(rf"(?im)^\.subckt\s+{name}\b", text)
    if not start:
        raise BenchError(f"the netlist has no subcircuit {name}")
    end = re.compile(r"(?im)^\.ends\b").search(text, start.end())
    if not end:
        raise BenchError(f"the subcircuit {name} has no .ends")
    return start.end(), end.start()


def changed_netlist(text: str, device: str, change: str) -> str:
    """The netlist with one device of hearef_sources widened 2% or given +3 mV of threshold."""
    start, end = _subcircuit_span(text, "hearef_sources")
    body = text[start:end]
    line = re.compile(rf"(?im)^{device}\s+(\S+)\s+(\S+)\s+(.*)$")
    found = line.findall(body)
    if len(found) != 1:
        raise BenchError(f"hearef_sources holds {len(found)} devices named {device}, not one")
    if change == "width":
        def wider(match):
            return f"{match[1]}{float(match[2]) * WIDER:.6g}"
        edited, count = re.subn(rf"(?im)^({device}\s.*?\bw=)([0-9.eE+-]+)", wider, body)
    elif change == "threshold":
        # A source in series with the gate lowers |Vgs| by the shift, as a higher |Vth| would.
        def shifted(match):
            gate = match[2]
            return (f"{device} {match[1]} {gate}_shifted {match[3]}\n"
                    f"v{device}_shift {gate}_shifted {gate} {THRESHOLD_SHIFT_V:g}")
        edited, count = line.subn(shifted, body)
    else:
        raise BenchError(f"there is no change {change!r}")
    if count != 1:
        raise BenchError(f"the {change} change of {device} did not apply")
    return text[:start] + edited + text[end:]


def with_netlist(run: Settings, name: str, text: str) -> Settings:
    folder = run.folder / name
    folder.mkdir(exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    return dataclasses.replace(run, folder=folder, netlist=path)


# Block decks

def core_deck(run: Settings) -> str:
    runs = []
    for number, current in enumerate(CURRENTS_A):
        runs += [f"alter ia dc = {current:g}", f"alter ib dc = {current:g}", f"alter iout dc = {current:g}",
                 _temp_sweep(),
                 f"wrdata core_{number}.txt v(temp_probe) v(na) v(nb) v(xcore.nq2) v(xcore.nq3) "
                 + " ".join(f"v(tap{tap})" for tap in range(model.TAPS))]
    return f"""* Hearef core with forced branch currents, corner {run.corner}
{block_includes(run, CORE_PARENT)}
{DC_OPTIONS}

ia 0 na dc 1u
ib 0 nb dc 1u
iout 0 ntop dc 1u
btemp temp_probe 0 v = temper
xcore na nb ntop {TAP_NODES} 0 hearef_core

{control_block(*runs)}"""


def sources_deck(run: Settings) -> str:
    low, high, step = GATE_DRIVE_V
    low_t, high_t = trim.TEMP_RANGE_C
    return f"""* Hearef sources into the core, pg swept, corner {run.corner}
{block_includes(run, CORE_PARENT)}
{DC_OPTIONS}

vsupply vdd 0 {run.vdd:g}
vgate vdd pg 1.5
vmeter_a na_drive na 0
vmeter_b nb_drive nb 0
vmeter_out ntop_drive ntop 0
btemp temp_probe 0 v = temper
xsources vdd 0 pg pcas na_drive nb_drive ntop_drive hearef_sources
xcore na nb ntop {TAP_NODES} 0 hearef_core

{control_block(f"dc vgate {low:g} {high:g} {step:g} temp {low_t:g} {high_t:g} {TEMP_STEP_C:g}",
               "wrdata sources.txt v(temp_probe) v(pg) i(vmeter_a) i(vmeter_b) i(vmeter_out)")}"""


def _pwl_of_temperature(temps: np.ndarray, values: list[float]) -> str:
    return "pwl(temper, " + ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values)) + ")"


def amplifier_deck(run: Settings, temps: np.ndarray, common_mode: list[float], gates: list[float]) -> str:
    runs = []
    for number, shift in enumerate(PG_SHIFTS_V):
        runs += [f"alter vshift dc = {-shift:g}", _temp_sweep(),
                 f"wrdata amplifier_{number}.txt v(temp_probe) v(inn) v(inp) v(pg) v(pg_target)"]
    return f"""* Hearef amplifier holding pg, with the sources and core as its load, corner {run.corner}
{block_includes(run, CORE_PARENT, AMP_PARENT)}
{DC_OPTIONS}

vsupply vdd 0 {run.vdd:g}
vstartb startb 0 {run.vdd:g}
btemp temp_probe 0 v = temper

* Inputs at the core's common mode; the servo sets nb - na so that pg sits at the target.
binn inn 0 v = {_pwl_of_temperature(temps, common_mode)}
bgate pg_model 0 v = {_pwl_of_temperature(temps, gates)}
vshift pg_model pg_target 0
binp inp inn v = v(pg_target) - v(pg)

{amplifier_instance("inn", "inp", "pg")}
xsources vdd 0 pg pcas na nb ntop hearef_sources
xcore na nb ntop {TAP_NODES} 0 hearef_core

{control_block(*runs)}"""


# Reading the tables

def _check_temps(found: np.ndarray, temps: np.ndarray, path: Path) -> None:
    if found.shape != temps.shape or np.max(np.abs(found - temps)) > 1e-6:
        raise BenchError(f"{path.name} was not swept over {temps[0]:g} C to {temps[-1]:g} C in {TEMP_STEP_C} C steps")


def read_core(folder: Path, temps: np.ndarray) -> model.Core:
    veb1, veb2, veb3, r1, taps = [], [], [], [], []
    for number, current in enumerate(CURRENTS_A):
        path = folder / f"core_{number}.txt"
        table = read_bench_table(path)
        _check_temps(column(table, "v(temp_probe)", path.name), temps, path)
        na, nb = column(table, "v(na)", path.name), column(table, "v(nb)", path.name)
        nq2, nq3 = column(table, "v(xcore.nq2)", path.name), column(table, "v(xcore.nq3)", path.name)
        veb1.append(na)
        veb2.append(nq2)
        veb3.append(nq3)
        r1.append((nb - nq2) / current)
        taps.append([(column(table, f"v(tap{tap})", path.name) - nq3) / current for tap in range(model.TAPS)])
    return model.Core(temps, np.array(CURRENTS_A), np.array(veb1), np.array(veb2), np.array(veb3), np.array(r1),
                      np.transpose(np.array(taps), (1, 0, 2)))


def read_sources(folder: Path, temps: np.ndarray) -> model.Sources:
    path = folder / "sources.txt"
    table = read_bench_table(path)
    low, high, step = GATE_DRIVE_V
    points = int(round((high - low) / step)) + 1
    columns = {name: column(table, name, path.name) for name in
               ("v(temp_probe)", "v(pg)", "i(vmeter_a)", "i(vmeter_b)", "i(vmeter_out)")}
    if columns["v(pg)"].size != points * temps.size:
        raise BenchError(f"{path.name} holds {columns['v(pg)'].size} rows, not {points} gate points at "
                         f"{temps.size} temperatures")
    shaped = {name: values.reshape(temps.size, points) for name, values in columns.items()}
    probe = shaped["v(temp_probe)"]
    if np.max(np.abs(probe - probe[:, :1])) > 1e-6:
        raise BenchError(f"{path.name} changes temperature within a gate sweep")
    _check_temps(probe[:, 0], temps, path)
    return model.Sources(temps, shaped["v(pg)"], shaped["i(vmeter_a)"], shaped["i(vmeter_b)"], shaped["i(vmeter_out)"])


def read_amplifier(folder: Path, temps: np.ndarray) -> model.Amplifier:
    gates, offsets = [], []
    for number, _ in enumerate(PG_SHIFTS_V):
        path = folder / f"amplifier_{number}.txt"
        table = read_bench_table(path)
        _check_temps(column(table, "v(temp_probe)", path.name), temps, path)
        error = input_error(column(table, "v(inn)", path.name), column(table, "v(inp)", path.name))

        # Out of its linear range the amplifier would need far more than its offset to hold pg.
        if np.max(np.abs(error)) > OFFSET_LIMIT_V:
            raise BenchError(f"the amplifier needs {np.max(np.abs(error)) * 1e3:.3g} mV at its input to hold pg")
        gates.append(column(table, "v(pg)", path.name))
        offsets.append(error)
    order = np.argsort(np.array(gates)[:, 0])
    return model.Amplifier(temps, np.array(gates)[order], np.array(offsets)[order])


# Model from block runs

def characterise(run: Settings, temps: np.ndarray) -> model.Model:
    run_deck(run, "core", core_deck(run))
    core = read_core(run.folder, temps)
    run_deck(run, "sources", sources_deck(run))
    sources = read_sources(run.folder, temps)

    # The amplifier is held where the loop will sit, found first with no input error.
    points = model.Model(core, sources, model.zero_offset(temps)).sweep()
    common_mode = [core.v_eb1(point.current, index) for index, point in enumerate(points)]
    run_deck(run, "amplifier", amplifier_deck(run, temps, common_mode, [point.gate for point in points]))
    return model.Model(core, sources, read_amplifier(run.folder, temps))


def transistor_sweep(run: Settings) -> list[tuple[float, float]]:
    return temperature_sweep(run, 0)


def write_sweep(path: Path, points: list[model.Point], code: int, transistors: list[tuple[float, float]]) -> None:
    measured = dict((round(temp, 6), vref) for temp, vref in transistors)
    lines = ["temp_c model_code0_v transistor_code0_v model_trimmed_v current_a k_b k_out vos_v"]
    for point in points:
        lines.append(f"{point.temp:g} {point.vref[trim.code_to_tap(0)]:.9g} {measured[round(point.temp, 6)]:.9g} "
                     f"{point.vref[trim.code_to_tap(code)]:.9g} {point.current:.6g} {point.k_b:.8g} "
                     f"{point.k_out:.8g} {point.vos:.6g}")
    path.write_text("\n".join(lines) + "\n")


def _interpolate(sweep: list[tuple[float, float]], temp: float) -> float:
    temps, vrefs = zip(*sweep)
    return float(np.interp(temp, temps, vrefs))


def measure(run: Settings, seed: str) -> dict[str, float]:
    temps = temperatures()
    solved = characterise(run, temps)
    points = solved.sweep()
    result = model.trimmed(points)
    room = trim.ROOM_C
    nearest = min(points, key=lambda point: abs(point.temp - room))
    figures = {"vref_v": result.vref_untrimmed, "tc_ppm": result.tc_ppm, "trim_code": result.code,
               "vos_mv": nearest.vos * 1e3,
               "k_b_error_pct": (nearest.k_b - 1) * 100, "k_out_error_pct": (nearest.k_out - 1) * 100}

    # Breakdown: the same sample with no amplifier offset, and with equal branch currents
    core, sources = solved.core, solved.sources
    figures["tc_no_offset_ppm"] = model.trimmed(model.Model(core, sources, model.zero_offset(temps)).sweep()).tc_ppm
    figures["tc_equal_ratios_ppm"] = model.trimmed(
        model.Model(core, model.equal_ratios(sources), solved.amplifier).sweep()).tc_ppm
    if seed:
        return figures

    stepped = model.Model(model.with_q1_xti_step(core, Q1_XTI_STEP, PNP_REFERENCE_C), sources, solved.amplifier)
    figures["tc_q1_xti_ppm"] = model.trimmed(stepped.sweep()).tc_ppm

    # Nominal point: the whole reference beside the model, plain and under each named change. These are
    # independent runs in folders of their own and the longest part of the bench, so up to four run side by
    # side, each ngspice on one thread.
    text = run.netlist.read_text()
    cases = {name: with_netlist(run, name, changed_netlist(text, device, change))
             for name, (device, change) in NAMED_CHANGES.items()}
    with ThreadPoolExecutor(max_workers=4) as pool:
        plain_sweep = pool.submit(transistor_sweep, run)
        futures = {name: (pool.submit(lambda case: characterise(case, temps).sweep(), case),
                          pool.submit(transistor_sweep, case)) for name, case in cases.items()}
        transistors = plain_sweep.result()
        changed = {name: (model_run.result(), sweep_run.result()) for name, (model_run, sweep_run) in futures.items()}
    figures["agree_mv"] = model.largest_difference(model.vref_at_code(points, 0), transistors) * 1e3
    write_sweep(run.folder / "model_sweep.txt", points, result.code, transistors)
    plain_model = result.vref_untrimmed
    plain_transistors = _interpolate(transistors, room)
    for name, (changed_points, changed_transistors) in changed.items():
        figures[f"agree_{name}_mv"] = model.largest_difference(model.vref_at_code(changed_points, 0),
                                                               changed_transistors) * 1e3
        figures[f"shift_{name}_model_mv"] = (model.at_temperature(changed_points, 0, room) - plain_model) * 1e3
        figures[f"shift_{name}_transistor_mv"] = (_interpolate(changed_transistors, room) - plain_transistors) * 1e3
        figures[f"tc_{name}_ppm"] = model.trimmed(changed_points).tc_ppm

    figures |= noise.measure(run, solved)

    return figures


def main() -> int:
    return run_command_bench("model_bench", lambda run: measure(run, os.environ.get("SIGNOFF_SEED", "")),
                             (model.ModelError,))


if __name__ == "__main__":
    sys.exit(main())
