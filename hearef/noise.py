"""Output noise of Hearef from each block's .noise and the model's low-frequency gains.

Each block is run alone at the model's operating point: the core with forced
currents (PNP and resistor noise), the sources into fixed voltages (branch
current noise) and the amplifier under the bench servo (input-referred noise).
The model turns each source into V_REF at the tap by its own small-signal gain,
and the powers add as uncorrelated. The whole reference's .noise at tap8 is run
beside it for comparison only.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from hearef import model, trim
from hearef.trim_bench import (AMP_PARENT, CORE_PARENT, TAP_NODES, BenchError, Settings, block_includes,
                               control_block, read_bench_table, reference_circuit, reference_includes, run_deck)

BAND_HZ = (10.0, 100e3)
POINTS_PER_DECADE = 20
READ_TAP = 8
STEP_A = 1e-9
STEP_V = 100e-6

# Each source of the model, the block that makes it, and the .noise output that reads it
SOURCES = {
    "v_os": ("amplifier", None),
    "i_a": ("sources", "current_a"),
    "i_b": ("sources", "current_b"),
    "i_out": ("sources", "current_out"),
    "v_q1": ("pnp", "v(na)"),
    "v_q2": ("pnp", "v(xcore.nq2)"),
    "v_q3": ("pnp", "v(xcore.nq3)"),
    "v_r1": ("resistors", "v(nb,xcore.nq2)"),
    "v_r2": ("resistors", f"v(tap{READ_TAP},xcore.nq3)"),
}
BLOCKS = ("amplifier", "sources", "pnp", "resistors")


def _sweep_command(output: str, source: str) -> str:
    low, high = BAND_HZ
    return f"noise {output} {source} dec {POINTS_PER_DECADE} {low:g} {high:g}"


def _spectra(outputs: list[tuple[str, str, str]], spectrum: str = "onoise_spectrum") -> str:
    """noise runs, each writing its spectrum; the k-th run leaves its spectrum in plot noise(2k - 1)."""
    commands = []
    for number, (output, source, table) in enumerate(outputs):
        commands += [_sweep_command(output, source), f"setplot noise{2 * number + 1}", f"wrdata {table} {spectrum}"]
    return "\n".join(commands)


# Gains

def gains(solved: model.Model, temp: float) -> dict[str, float]:
    """dV_REF/dx at the read tap for every source x, by central differences, at a characterised temperature."""
    found = {}
    for name in SOURCES:
        step = STEP_A if name.startswith("i_") else STEP_V
        up = solved.solve(temp, model.Disturbance(**{name: step})).vref[READ_TAP]
        down = solved.solve(temp, model.Disturbance(**{name: -step})).vref[READ_TAP]
        found[name] = (up - down) / (2 * step)
    return found


def neighbours(temps: np.ndarray, temp: float) -> tuple[float, float, float]:
    """The characterised temperatures either side of temp, and temp's weight towards the upper one."""
    if not temps[0] <= temp <= temps[-1]:
        raise model.ModelError(f"{temp:g} C is outside the characterised temperatures")
    below, above = float(temps[temps <= temp].max()), float(temps[temps >= temp].min())
    return below, above, 0.0 if above == below else (temp - below) / (above - below)


def gains_between(solved: model.Model, temp: float) -> dict[str, float]:
    """Gains at any temperature inside the sweep, linear between the two characterised neighbours."""
    below, above, weight = neighbours(solved.temps, temp)
    low, high = gains(solved, below), gains(solved, above)
    return {name: low[name] + weight * (high[name] - low[name]) for name in low}


# Combining

@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray


def check_grid(spectra: dict[str, Spectrum]) -> np.ndarray:
    grids = [spectrum.frequency for spectrum in spectra.values()]
    if not grids:
        raise model.ModelError("no noise spectra")
    first = grids[0]
    for name, spectrum in spectra.items():
        if spectrum.frequency.shape != first.shape or np.max(np.abs(spectrum.frequency / first - 1)) > 1e-6:
            raise model.ModelError(f"the {name} spectrum is not on the common frequency grid")
        if not np.all(np.isfinite(spectrum.density)) or np.any(spectrum.density < 0):
            raise model.ModelError(f"the {name} spectrum holds a negative, nan or inf density")
    return first


def combine(gain: dict[str, float], spectra: dict[str, Spectrum]) -> tuple[np.ndarray, np.ndarray, dict[str, np.ndarray]]:
    """Frequency, total density at the tap and each block's power density, from the sources' densities."""
    missing = [name for name in SOURCES if name not in spectra or name not in gain]
    if missing:
        raise model.ModelError(f"no noise spectrum or gain for {', '.join(missing)}")
    frequency = check_grid({name: spectra[name] for name in SOURCES})
    power = {block: np.zeros_like(frequency) for block in BLOCKS}
    for name, (block, _) in SOURCES.items():
        power[block] = power[block] + (gain[name] * spectra[name].density) ** 2
    total = np.sqrt(sum(power.values()))
    return frequency, total, power


def rms(frequency: np.ndarray, density: np.ndarray, band: tuple[float, float] = BAND_HZ) -> float:
    """rms over the band from a density in V/sqrt(Hz), trapezoidal in frequency."""
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise model.ModelError(f"the spectrum covers {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not the band")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    power = density[inside] ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[inside]))))


# Block decks

def core_deck(run: Settings, currents: tuple[float, float, float]) -> str:
    branch_a, branch_b, branch_out = currents
    outputs = [(output, "ia", f"noise_{name}.txt") for name, (block, output) in SOURCES.items()
               if block in ("pnp", "resistors")]
    return f"""* Hearef core noise with forced branch currents, corner {run.corner}
{block_includes(run, CORE_PARENT)}

ia 0 na dc {branch_a:.6g} ac 1
ib 0 nb dc {branch_b:.6g}
iout 0 ntop dc {branch_out:.6g}
xcore na nb ntop {TAP_NODES} 0 hearef_core

{control_block("op", _spectra(outputs))}"""


def sources_deck(run: Settings, gate: float, voltages: tuple[float, float, float]) -> str:
    na, nb, ntop = voltages
    outputs = [(f"v({output})", "vgate", f"noise_{name}.txt") for name, (block, output) in SOURCES.items()
               if block == "sources"]
    return f"""* Hearef sources noise into fixed voltages, pg held, corner {run.corner}
{block_includes(run)}

vsupply vdd 0 {run.vdd:g}
vgate vdd pg {run.vdd - gate:.9g} ac 1
vhold_a na 0 {na:.9g}
vhold_b nb 0 {nb:.9g}
vhold_out ntop 0 {ntop:.9g}

* Branch currents read as 1 V/A
vmeter_a na_drive na 0
vmeter_b nb_drive nb 0
vmeter_out ntop_drive ntop 0
hcurrent_a current_a 0 vmeter_a 1
hcurrent_b current_b 0 vmeter_b 1
hcurrent_out current_out 0 vmeter_out 1
xsources vdd 0 pg pcas na_drive nb_drive ntop_drive hearef_sources

{control_block("op", _spectra(outputs))}"""


def amplifier_deck(run: Settings, common_mode: float, gate: float) -> str:
    return f"""* Hearef amplifier input-referred noise under the bench servo, corner {run.corner}
{block_includes(run, CORE_PARENT, AMP_PARENT)}

vsupply vdd 0 {run.vdd:g}
vstartb startb 0 {run.vdd:g}
vinn inn 0 {common_mode:.9g}
vtarget pg_target 0 {gate:.9g}
vinput inp servo 0 ac 1
binp servo inn v = v(pg_target) - v(pg)

xamp vdd 0 inn inp pg startb ready vdd 0 hearef_amp
xsources vdd 0 pg pcas na nb ntop hearef_sources
xcore na nb ntop {TAP_NODES} 0 hearef_core

{control_block("op", _spectra([("v(pg)", "vinput", "noise_v_os.txt")], "inoise_spectrum"))}"""


def whole_deck(run: Settings) -> str:
    levels = [f"{trim.pin_level(trim.tap_to_code(READ_TAP), pin) * run.vdd:g}" for pin in range(4)]
    return f"""* Hearef output noise at tap{READ_TAP}, whole reference, corner {run.corner}
{reference_includes(run)}

{reference_circuit(f"{run.vdd:g} ac 1", levels)}

{control_block("op", _spectra([(f"v(xdut.tap{READ_TAP})", "vsupply", "noise_whole.txt")]))}"""


def read_spectrum(run: Settings, name: str) -> Spectrum:
    path = run.folder / f"noise_{name}.txt"
    table = read_bench_table(path)
    columns = [column for column in table if column != "frequency"]
    if "frequency" not in table or len(columns) != 1:
        raise BenchError(f"{path.name} does not hold frequency and one spectrum")
    return Spectrum(table["frequency"], table[columns[0]])


# Bench

def measure(run: Settings, solved: model.Model) -> dict[str, float]:
    room = trim.ROOM_C
    below, above, weight = neighbours(solved.temps, room)

    def between(first: float, second: float) -> float:
        return first + weight * (second - first)

    low, high = solved.solve(below), solved.solve(above)
    current = between(low.current, high.current)
    k_b, k_out, gate = between(low.k_b, high.k_b), between(low.k_out, high.k_out), between(low.gate, high.gate)
    v_eb1 = between(solved.core.v_eb1(low.current, solved._index(below)),
                    solved.core.v_eb1(high.current, solved._index(above)))
    vref_top = between(low.vref[-1], high.vref[-1])

    run_deck(run, "noise_core", core_deck(run, (current, k_b * current, k_out * current)))
    run_deck(run, "noise_sources", sources_deck(run, gate, (v_eb1, v_eb1, vref_top + 0.01)))
    run_deck(run, "noise_amplifier", amplifier_deck(run, v_eb1, gate))
    run_deck(run, "noise_whole", whole_deck(run))

    spectra = {name: read_spectrum(run, name) for name in SOURCES}
    whole = read_spectrum(run, "whole")
    frequency, total, power = combine(gains_between(solved, room), spectra)
    check_grid({"model": Spectrum(frequency, total), "whole": whole})

    lines = ["frequency_hz model_v_per_rthz transistor_v_per_rthz"]
    lines += [f"{f:.6g} {m:.6g} {w:.6g}" for f, m, w in zip(frequency, total, whole.density)]
    (run.folder / "noise_density.txt").write_text("\n".join(lines) + "\n")

    model_rms = rms(frequency, total)
    figures = {"noise_model_uv": model_rms * 1e6, "noise_transistor_uv": rms(frequency, whole.density) * 1e6,
               "noise_model_1k_nv": float(np.interp(1e3, frequency, total)) * 1e9}
    for block in BLOCKS:
        figures[f"noise_share_{block}_pct"] = rms(frequency, np.sqrt(power[block])) ** 2 / model_rms ** 2 * 100
    return figures
