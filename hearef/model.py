"""Error model of Hearef: V_REF over temperature from the characterised blocks.

The loop holds na - nb at the amplifier's input error Vos, so the current I of
the Q1 branch solves

    k_B I R1(T) = V_EB1(I, T) - V_EB2(k_B I, T) - Vos(T)

where V_EB2 is the voltage of the eight-transistor group at its total current,
and the output is

    V_REF(T, code) = V_EB3(k_out I, T) + k_out I R_tap(code)(T).

Every function of current is read from block tables at the same temperatures.
A Disturbance adds small signals to that solution, which gives the noise gains.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from dataclasses import dataclass, field

import numpy as np

from hearef import trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TAPS = 16
SOLVE_STEPS = 80
VEB_FIT_ORDER = 3
RESISTOR_FIT_ORDER = 2


class ModelError(ValueError):
    """Block results that the model can't use."""


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def _checked(name: str, values, shape: tuple[int, ...]) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise ModelError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a nan or inf")
    return array


def _check_temps(temps) -> np.ndarray:
    array = np.asarray(temps, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ModelError("the temperatures are not a rising list of numbers")
    return array


def _same_temps(first: np.ndarray, second: np.ndarray, what: str) -> None:
    if first.shape != second.shape or np.max(np.abs(first - second)) > 1e-6:
        raise ModelError(f"the {what} was run at other temperatures than the core")


# Block tables

@dataclass(frozen=True)
class Core:
    """PNP and resistor arrays driven by equal forced currents in all three branches.

    Arrays are indexed [current, temperature]; r_taps is [tap, current, temperature].
    """
    temps: np.ndarray
    currents: np.ndarray
    veb1: np.ndarray
    veb2: np.ndarray
    veb3: np.ndarray
    r1: np.ndarray
    r_taps: np.ndarray
    _fits: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        temps = _check_temps(self.temps)
        currents = np.asarray(self.currents, dtype=float)
        if currents.ndim != 1 or currents.size <= VEB_FIT_ORDER or np.any(currents <= 0) or np.any(np.diff(currents) <= 0):
            raise ModelError(f"the core needs more than {VEB_FIT_ORDER} rising, positive currents")
        shape = (currents.size, temps.size)
        object.__setattr__(self, "temps", temps)
        object.__setattr__(self, "currents", currents)
        for name in ("veb1", "veb2", "veb3", "r1"):
            object.__setattr__(self, name, _checked(name, getattr(self, name), shape))
        object.__setattr__(self, "r_taps", _checked("r_taps", self.r_taps, (TAPS, *shape)))
        if np.any(self.r1 <= 0) or np.any(self.r_taps <= 0):
            raise ModelError("a resistance of the core is not positive")
        if np.any(np.diff(self.r_taps, axis=0) <= 0):
            raise ModelError("the tap resistances do not rise from tap0 to tap15")
        for name in ("veb1", "veb2", "veb3"):
            table = getattr(self, name)
            if np.any(table <= 0) or np.any(np.diff(table, axis=0) <= 0):
                raise ModelError(f"{name} does not rise with current at every temperature")

    def _fit(self, name: str, index: int, table: np.ndarray, logarithmic: bool) -> np.ndarray:
        key = (name, index)
        if key not in self._fits:
            x = np.log(self.currents) if logarithmic else self.currents / self.currents.mean()
            order = VEB_FIT_ORDER if logarithmic else RESISTOR_FIT_ORDER
            self._fits[key] = np.polyfit(x, table[:, index], order)
        return self._fits[key]

    def _value(self, name: str, table: np.ndarray, current: float, index: int, logarithmic: bool) -> float:
        if not self.currents[0] <= current <= self.currents[-1]:
            raise ModelError(f"{name} is asked at {current * 1e6:.4g} uA, outside the characterised "
                             f"{self.currents[0] * 1e6:g} uA to {self.currents[-1] * 1e6:g} uA")
        x = math.log(current) if logarithmic else current / self.currents.mean()
        return float(np.polyval(self._fit(name, index, table, logarithmic), x))

    def v_eb1(self, current: float, index: int) -> float:
        return self._value("V_EB1", self.veb1, current, index, True)

    def v_eb2(self, current: float, index: int) -> float:
        return self._value("V_EB2", self.veb2, current, index, True)

    def v_eb3(self, current: float, index: int) -> float:
        return self._value("V_EB3", self.veb3, current, index, True)

    def r1_at(self, current: float, index: int) -> float:
        return self._value("R1", self.r1, current, index, False)

    def r_tap(self, tap: int, current: float, index: int) -> float:
        return self._value(f"R_tap{tap}", self.r_taps[tap], current, index, False)


@dataclass(frozen=True)
class Sources:
    """Branch currents of the sources at each gate voltage pg, arrays [temperature, pg point]."""
    temps: np.ndarray
    pg: np.ndarray
    i_a: np.ndarray
    i_b: np.ndarray
    i_out: np.ndarray

    def __post_init__(self):
        temps = _check_temps(self.temps)
        object.__setattr__(self, "temps", temps)
        pg = np.asarray(self.pg, dtype=float)
        if pg.ndim != 2 or pg.shape[0] != temps.size or pg.shape[1] < 2:
            raise ModelError(f"the sources' pg table has shape {pg.shape}, not ({temps.size}, points)")
        for name in ("pg", "i_a", "i_b", "i_out"):
            object.__setattr__(self, name, _checked(f"sources {name}", getattr(self, name), pg.shape))

    def _usable(self, index: int) -> tuple[np.ndarray, np.ndarray]:
        """Points of one temperature with real current, ordered by rising I_a."""
        currents = self.i_a[index]
        keep = (currents > 0) & (self.i_b[index] > 0) & (self.i_out[index] > 0)
        order = np.argsort(currents[keep])
        if np.count_nonzero(keep) < 2 or np.any(np.diff(currents[keep][order]) <= 0):
            raise ModelError(f"the sources' current does not change monotonically with pg at {self.temps[index]:g} C")
        return np.flatnonzero(keep)[order], np.log(currents[keep][order])

    def _at(self, values: np.ndarray, current: float, index: int, what: str) -> float:
        points, log_current = self._usable(index)
        x = math.log(current)
        if not log_current[0] <= x <= log_current[-1]:
            raise ModelError(f"{what} is asked at {current * 1e6:.4g} uA, outside the sources' characterised range "
                             f"at {self.temps[index]:g} C")
        return float(np.interp(x, log_current, values[index][points]))

    def k_b(self, current: float, index: int) -> float:
        return self._at(self.i_b / self.i_a, current, index, "k_B")

    def k_out(self, current: float, index: int) -> float:
        return self._at(self.i_out / self.i_a, current, index, "k_out")

    def gate(self, current: float, index: int) -> float:
        return self._at(self.pg, current, index, "pg")


@dataclass(frozen=True)
class Amplifier:
    """Input error na - nb that the amplifier needs to hold pg, arrays [pg setting, temperature]."""
    temps: np.ndarray
    pg: np.ndarray
    vos: np.ndarray

    def __post_init__(self):
        temps = _check_temps(self.temps)
        object.__setattr__(self, "temps", temps)
        pg = np.asarray(self.pg, dtype=float)
        if pg.ndim != 2 or pg.shape[1] != temps.size:
            raise ModelError(f"the amplifier's pg table has shape {pg.shape}, not (settings, {temps.size})")
        object.__setattr__(self, "pg", _checked("amplifier pg", pg, pg.shape))
        object.__setattr__(self, "vos", _checked("amplifier vos", self.vos, pg.shape))
        if np.any(np.diff(self.pg, axis=0) <= 0):
            raise ModelError("the amplifier's pg settings do not rise")

    def offset(self, gate: float, index: int) -> float:
        """Vos at a gate voltage, linear between settings and beyond them."""
        pg, vos = self.pg[:, index], self.vos[:, index]
        if pg.size == 1:
            return float(vos[0])
        low = int(np.clip(np.searchsorted(pg, gate) - 1, 0, pg.size - 2))
        return float(vos[low] + (vos[low + 1] - vos[low]) * (gate - pg[low]) / (pg[low + 1] - pg[low]))


def with_q1_xti_step(core: Core, step: float, reference_c: float) -> Core:
    """The core with Q1's saturation current exponent XTI raised by step, from the kit's reference temperature.

    V_EB = phiT ln(I / IS(T)) with IS growing as T^XTI, so the step moves V_EB1 by -phiT step ln(T / T_ref).
    """
    shift = np.array([-thermal_voltage(temp) * step * math.log((temp + KELVIN) / (reference_c + KELVIN))
                      for temp in core.temps])
    return Core(core.temps, core.currents, core.veb1 + shift, core.veb2, core.veb3, core.r1, core.r_taps)


def equal_ratios(sources: Sources) -> Sources:
    """The sources with every branch carrying exactly the Q1 branch's current."""
    return Sources(sources.temps, sources.pg, sources.i_a, sources.i_a, sources.i_a)


def zero_offset(temps: Sequence[float]) -> Amplifier:
    """An amplifier with no input error, for the first pass before the amplifier is characterised."""
    temps = np.asarray(temps, dtype=float)
    return Amplifier(temps, np.zeros((1, temps.size)), np.zeros((1, temps.size)))


# Solution

@dataclass(frozen=True)
class Disturbance:
    """Small signals added to the solution: branch currents in A, voltages in V."""
    i_a: float = 0.0
    i_b: float = 0.0
    i_out: float = 0.0
    v_q1: float = 0.0
    v_q2: float = 0.0
    v_q3: float = 0.0
    v_r1: float = 0.0
    v_r2: float = 0.0
    v_os: float = 0.0


QUIET = Disturbance()


@dataclass(frozen=True)
class Point:
    temp: float
    current: float
    k_b: float
    k_out: float
    gate: float
    vos: float
    vref: tuple[float, ...]


class Model:
    def __init__(self, core: Core, sources: Sources, amplifier: Amplifier):
        _same_temps(core.temps, sources.temps, "sources' table")
        _same_temps(core.temps, amplifier.temps, "amplifier's table")
        self.core, self.sources, self.amplifier = core, sources, amplifier
        self.temps = core.temps

    def _index(self, temp: float) -> int:
        found = np.flatnonzero(np.abs(self.temps - temp) < 1e-6)
        if found.size != 1:
            raise ModelError(f"{temp:g} C is not one of the characterised temperatures")
        return int(found[0])

    def _loop_error(self, current: float, index: int, disturbance: Disturbance) -> float:
        """nb - na + Vos for a current I of the Q1 branch; zero at the solution."""
        core, sources = self.core, self.sources
        branch_b = sources.k_b(current, index) * current + disturbance.i_b
        na = core.v_eb1(current + disturbance.i_a, index) + disturbance.v_q1
        nb = (branch_b * core.r1_at(branch_b, index) + disturbance.v_r1
              + core.v_eb2(branch_b, index) + disturbance.v_q2)
        vos = self.amplifier.offset(sources.gate(current, index), index) + disturbance.v_os
        return nb - na + vos

    def _current_range(self, index: int) -> tuple[float, float]:
        _, log_current = self.sources._usable(index)
        low = max(self.core.currents[0], math.exp(log_current[0])) * 1.05
        high = min(self.core.currents[-1], math.exp(log_current[-1])) / 1.05
        if low >= high:
            raise ModelError(f"the core's and the sources' current ranges do not overlap at {self.temps[index]:g} C")
        return low, high

    def solve(self, temp: float, disturbance: Disturbance = QUIET) -> Point:
        index = self._index(temp)
        low, high = self._current_range(index)
        error_low = self._loop_error(low, index, disturbance)
        error_high = self._loop_error(high, index, disturbance)
        if not error_low < 0 < error_high:
            raise ModelError(f"the loop has no solution from {low * 1e6:.3g} uA to {high * 1e6:.3g} uA at {temp:g} C "
                             f"(loop error {error_low * 1e3:.4g} mV to {error_high * 1e3:.4g} mV)")
        for _ in range(SOLVE_STEPS):
            middle = math.sqrt(low * high)
            if self._loop_error(middle, index, disturbance) < 0:
                low = middle
            else:
                high = middle
        current = math.sqrt(low * high)

        sources = self.sources
        k_b, k_out = sources.k_b(current, index), sources.k_out(current, index)
        gate = sources.gate(current, index)
        output = k_out * current + disturbance.i_out
        base = self.core.v_eb3(output, index) + disturbance.v_q3 + disturbance.v_r2
        vref = tuple(base + output * self.core.r_tap(tap, output, index) for tap in range(TAPS))
        return Point(float(temp), current, k_b, k_out, gate, self.amplifier.offset(gate, index), vref)

    def sweep(self, disturbance: Disturbance = QUIET) -> list[Point]:
        return [self.solve(float(temp), disturbance) for temp in self.temps]


def vref_at_code(points: Iterable[Point], code: int) -> list[tuple[float, float]]:
    tap = trim.code_to_tap(code)
    return [(point.temp, point.vref[tap]) for point in points]


@dataclass(frozen=True)
class Trimmed:
    code: int
    vref_untrimmed: float
    vref_trimmed: float
    tc_ppm: float


def at_temperature(points: Sequence[Point], code: int, temp: float) -> float:
    """V_REF at a code, linear between the two nearest sweep points."""
    sweep = vref_at_code(points, code)
    temps = [point_temp for point_temp, _ in sweep]
    if not temps[0] <= temp <= temps[-1]:
        raise ModelError(f"the sweep from {temps[0]:g} C to {temps[-1]:g} C does not hold {temp:g} C")
    return float(np.interp(temp, temps, [vref for _, vref in sweep]))


def trimmed(points: Sequence[Point], room: float = trim.ROOM_C) -> Trimmed:
    """The model's own trim search at room temperature and its box TC at the chosen code."""
    readings = [(code, at_temperature(points, code, room)) for code in trim.CODES]
    code = trim.choose_code(readings)
    tc = trim.box_tc_ppm(vref_at_code(points, code), room=room)
    return Trimmed(code, at_temperature(points, 0, room), at_temperature(points, code, room), tc)


def largest_difference(first: Iterable[tuple[float, float]], second: Iterable[tuple[float, float]]) -> float:
    """Largest |V1 - V2| over temperatures present in both sweeps; they must share every temperature."""
    one = {round(temp, 6): vref for temp, vref in first}
    two = {round(temp, 6): vref for temp, vref in second}
    if not one or set(one) != set(two):
        raise ModelError("the two sweeps do not hold the same temperatures")
    return max(abs(one[temp] - two[temp]) for temp in one)
