"""Trim code mapping, trim search, code steps, box temperature coefficient and ngspice tables."""

from __future__ import annotations

import math
from collections.abc import Iterable
from pathlib import Path

import numpy as np

TARGET_V = 1.235
CODES = tuple(range(-8, 8))
VREF_WINDOW_V = (1.0, 1.5)
TEMP_RANGE_C = (-40.0, 125.0)
ROOM_C = 27.0
MIN_SWEEP_POINTS = 5

# Values printed to 10 digits that are equal in decimal can differ in the last
# binary place, so distances closer than this count as a tie.
TIE_V = 1e-9


class TrimError(ValueError):
    """Input that the trim search, the TC or the table reader can't use."""


# Code, bits and tap

def _check_code(code: int) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"trim code {code!r} is not an integer")
    if not CODES[0] <= code <= CODES[-1]:
        raise TrimError(f"trim code {code} is outside {CODES[0]}..{CODES[-1]}")
    return int(code)


def code_to_bits(code: int) -> str:
    """TRIM3..TRIM0 as a string, TRIM3 first: -8 gives '1000'."""
    return format(_check_code(code) & 0xF, "04b")


def bits_to_code(bits: str) -> int:
    if not isinstance(bits, str) or len(bits) != 4 or set(bits) - {"0", "1"}:
        raise TrimError(f"trim bits {bits!r} are not four characters of 0 and 1 (TRIM3 first)")
    word = int(bits, 2)
    return word - 16 if word >= 8 else word


def code_to_tap(code: int) -> int:
    return _check_code(code) + 8


def tap_to_code(tap: int) -> int:
    if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap <= 15:
        raise TrimError(f"tap {tap!r} is not an integer from 0 to 15")
    return int(tap) - 8


def pin_level(code: int, pin: int) -> int:
    """Logic level of TRIM<pin> for a code."""
    if pin not in (0, 1, 2, 3):
        raise TrimError(f"there is no pin TRIM{pin}")
    return int(code_to_bits(code)[3 - pin])


# Trim search

def _finite(value: float, what: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} is {number}")
    return number


def _by_code(readings: Iterable[tuple[int, float]], window: tuple[float, float]) -> dict[int, float]:
    """VREF by code, once for every code from -8 to 7, each a number inside the window."""
    found: dict[int, float] = {}
    for code, vref in readings:
        code = _check_code(code)
        if code in found:
            raise TrimError(f"trim code {code} is given twice")
        vref = _finite(vref, f"VREF at code {code}")
        if not window[0] <= vref <= window[1]:
            raise TrimError(f"VREF at code {code} is {vref:.6g} V, outside {window[0]:g} V to {window[1]:g} V")
        found[code] = vref
    missing = [code for code in CODES if code not in found]
    if missing:
        raise TrimError(f"no VREF for trim code(s) {', '.join(map(str, missing))}")
    return found


def choose_code(readings: Iterable[tuple[int, float]], target: float = TARGET_V,
                window: tuple[float, float] = VREF_WINDOW_V) -> int:
    """The code whose VREF is nearest the target, the lower code on a tie.

    readings holds one (code, VREF) pair for every code from -8 to 7.
    """
    found = _by_code(readings, window)
    best = CODES[0]
    for code in CODES[1:]:
        if abs(found[code] - target) < abs(found[best] - target) - TIE_V:
            best = code
    return best


# Code steps

def code_steps(readings: Iterable[tuple[int, float]], window: tuple[float, float] = VREF_WINDOW_V) -> dict[int, float]:
    """VREF(c + 1) - VREF(c) in volts for c from -8 to 6, keyed by c."""
    found = _by_code(readings, window)
    return {code: found[code + 1] - found[code] for code in CODES[:-1]}


def step_range(readings: Iterable[tuple[int, float]],
               window: tuple[float, float] = VREF_WINDOW_V) -> tuple[float, float]:
    """Smallest and largest step between successive codes, in volts.

    A decode that takes the taps out of order still lets the search find the
    nearest tap, but it shows here as a negative or a double step.
    """
    steps = code_steps(readings, window).values()
    return min(steps), max(steps)


# Box temperature coefficient

def box_tc_ppm(sweep: Iterable[tuple[float, float]], temp_range: tuple[float, float] = TEMP_RANGE_C,
               room: float = ROOM_C) -> float:
    """(Vmax - Vmin) / (V(room) x span) in ppm/C over temp_range, from (temperature, VREF) pairs.

    A sweep may run past the range; its ends are then read by linear
    interpolation, as is V(room) when room is not a sweep point.
    """
    pairs = [(_finite(temp, "a sweep temperature"), _finite(vref, f"VREF at {temp} C")) for temp, vref in sweep]
    if not pairs:
        raise TrimError("the temperature sweep is empty")
    temps = np.array([temp for temp, _ in pairs])
    vrefs = np.array([vref for _, vref in pairs])
    if np.any(np.diff(temps) <= 0):
        raise TrimError("the sweep temperatures are not strictly increasing")
    low, high = temp_range
    if temps[0] > low or temps[-1] < high:
        raise TrimError(f"the sweep covers {temps[0]:g} C to {temps[-1]:g} C, not {low:g} C to {high:g} C")
    if np.any(vrefs <= 0):
        raise TrimError("the sweep holds a VREF at or below 0 V")

    inside = (temps > low) & (temps < high)
    if np.count_nonzero(inside) + 2 < MIN_SWEEP_POINTS:
        raise TrimError(f"the sweep has fewer than {MIN_SWEEP_POINTS} points from {low:g} C to {high:g} C")
    ends = np.interp([low, high], temps, vrefs)
    box = np.concatenate([ends, vrefs[inside]])
    at_room = float(np.interp(room, temps, vrefs))
    return float((box.max() - box.min()) / (at_room * (high - low)) * 1e6)


# ngspice tables

def read_table(source: str | Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Leading lines that start with # are notes. The next line names the columns,
    and every line after it must hold one number per column.
    """
    path = Path(source)
    try:
        lines = path.read_text().rstrip().split("\n")
    except OSError as error:
        raise TrimError(f"can't read the table {path}: {error.strerror}") from None
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines) or not lines[start].strip():
        raise TrimError(f"the table {path} is empty")
    names = lines[start].split()
    if any(_is_number(name) for name in names):
        raise TrimError(f"the table {path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise TrimError(f"the table {path} names a column twice")

    rows = []
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        words = line.split()
        if len(words) != len(names) or not all(map(_is_number, words)):
            raise TrimError(f"line {number} of the table {path} is not {len(names)} numbers: {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise TrimError(f"the table {path} has no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TrimError(f"the table {path} holds a nan or inf")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True
