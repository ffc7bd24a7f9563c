"""Trim search, code steps and trimmed temperature coefficient of Hearef, run as a signoff command bench.

One transient deck powers the reference at 27 C and steps the trim pins through
all 16 codes, and one deck solves the operating point at each temperature of the
range at the chosen code. The search also gives the step between successive codes
and the amplifier's input error.
Figures are printed only when every slot and every temperature point shows a
working reference.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hearef import trim

CORE_PARENT = "cells/hearef_core.spice"
AMP_PARENT = "cells/hearef_amp.spice"
PARENTS = ("cells/hearef.spice", CORE_PARENT, AMP_PARENT)
NEXT_STAGE = "benches/next_stage.spice"
TAP_NODES = " ".join(f"tap{tap}" for tap in range(len(trim.CODES)))

SEARCH_TEMP_C = 27.0
RAMP_S = 10e-6
# Code 0 is read at the end of the power-up, which settles to 1% in up to 38 us at ss_cold and then needs
# a few more time constants of the ntop filter to meet the flat test below.
POWER_UP_S = 70e-6
# The 10 pF filter on ntop, through the output string, settles the step from 0111 to 1000 with a time
# constant of about 1.6 us at tt and 2.1 us at ss_cold, so a slot of 8 us left 0.23 mV of drift in its
# last 2 us; 12 us leaves about 0.04 mV.
SLOT_S = 12e-6
EDGE_S = 20e-9
READ_MARGIN_S = 100e-9
FLAT_WINDOW_S = 2e-6
FLAT_LIMIT_V = 100e-6
MIN_CURRENT_A = 10e-6
AGREEMENT_V = 1e-3
OFFSET_SPREAD_V = 0.2e-3
OFFSET_LIMIT_V = 20e-3
TC_STEP_C = 5

# Counting order of TRIM3..TRIM0, so code 0 is held from power-up and the
# largest step (0111 to 1000, tap15 to tap0) is among the slots.
SLOT_CODES = tuple(trim.bits_to_code(format(word, "04b")) for word in range(16))

# ngspice's default tolerances leave steps of about 20 uV in a DC temperature sweep,
# where the iteration count changes from one point to the next.
DC_OPTIONS = ".options reltol=1e-6 vntol=1e-9"
# echo prints a vector with six digits and print with numdgt, so the values come by print.
TC_POINT = re.compile(r"^tc_point (\S+)\s*\npoint_vref = (\S+)\s*\npoint_current = (\S+)\s*$", re.MULTILINE)
TC_RESCUED = re.compile(r"^tc_rescued (\S+)$", re.MULTILINE)
# A transient from a hold state releases within about 20 us (17 us at tt, -25 C) and settles long before 150 us.
RESCUE_S = 150e-6
RESCUE_READ_S = 10e-6

SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

PROBLEM = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|\bfailed!")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(RuntimeError):
    """A run whose figures can't be trusted."""


@dataclass(frozen=True)
class Slot:
    code: int
    start: float
    read: float


@dataclass(frozen=True)
class Settings:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: float


def _number(environ: dict[str, str], name: str) -> float:
    try:
        return float(environ[name])
    except ValueError:
        raise BenchError(f"{name} is {environ[name]!r}, not a number") from None


def settings(environ: dict[str, str], root: Path) -> Settings:
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this as a signoff command bench")
    vdd = _number(environ, "SIGNOFF_VDD")
    if not 1.0 < vdd < 6.0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g} V, outside 1 V to 6 V")
    temp = _number(environ, "SIGNOFF_TEMP")
    low, high = trim.TEMP_RANGE_C
    if not low <= temp <= high:
        raise BenchError(f"SIGNOFF_TEMP is {temp:g} C, outside {low:g} C to {high:g} C")
    found = Settings(root, Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                     Path(environ["SIGNOFF_NETLIST"]), vdd, environ.get("SIGNOFF_CORNER", "?"), temp)
    for path in (found.header, found.netlist, *(root / name for name in (*PARENTS, NEXT_STAGE))):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not found.folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {found.folder} is not a folder")
    return found


# Decks

def slots() -> list[Slot]:
    starts = [0.0] + [POWER_UP_S + index * SLOT_S for index in range(len(SLOT_CODES) - 1)]
    ends = starts[1:] + [starts[-1] + SLOT_S]
    return [Slot(code, start, end - READ_MARGIN_S) for code, start, end in zip(SLOT_CODES, starts, ends)]


def _us(seconds: float) -> str:
    return f"{seconds * 1e6:.6g}u"


def pin_wave(pin: int, schedule: list[Slot], vdd: float) -> str:
    level = trim.pin_level(schedule[0].code, pin)
    points = [f"0 {level * vdd:g}"]
    for slot in schedule[1:]:
        new = trim.pin_level(slot.code, pin)
        if new != level:
            points.append(f"{_us(slot.start)} {level * vdd:g} {_us(slot.start + EDGE_S)} {new * vdd:g}")
            level = new
    return f"pwl({' '.join(points)})"


def block_includes(run: Settings, *parents: str) -> str:
    """Includes of a block deck: the corner, signoff's leaves, then the parents that a block needs."""
    paths = [run.header, run.netlist, *(run.root / parent for parent in parents)]
    return "\n".join(f'.include "{path}"' for path in paths)


def reference_includes(run: Settings) -> str:
    return block_includes(run, *PARENTS, NEXT_STAGE)


def control_block(*commands: str) -> str:
    """The .control section of a deck whose tables are read back with trim.read_table, and the deck's end."""
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end", ""])


# The Python decks place hearef and hearef_amp only here, so a change of their ports is one line each.

def reference_instance() -> str:
    return "xdut vdd 0 vref trim0 trim1 trim2 trim3 en hearef"


def amplifier_instance(inn: str, inp: str, out: str) -> str:
    return f"xamp vdd 0 {inn} {inp} {out} startb ready vdd 0 hearef_amp"


def reference_circuit(supply: str, pins: list[str]) -> str:
    lines = [f"vsupply supply 0 {supply}", "rsupply supply vdd_sense 1", "vmeter vdd_sense vdd 0"]
    for pin, source in enumerate(pins):
        lines += [f"vtrim{pin} trim{pin}_drive 0 {source}", f"rtrim{pin} trim{pin}_drive trim{pin} 1k"]
    lines += ["ren supply en 1k", reference_instance(), "xnext vref supply 0 hearef_next_stage"]
    return "\n".join(lines)


def search_deck(run: Settings, schedule: list[Slot]) -> str:
    stop = schedule[-1].read + READ_MARGIN_S
    return f"""* Hearef trim search at {SEARCH_TEMP_C:g} C, corner {run.corner}
{reference_includes(run)}

* The header holds the corner's temperature, and the search is always at 27 C.
.temp {SEARCH_TEMP_C:g}

{reference_circuit(f"pwl(0 0 {_us(RAMP_S)} {run.vdd:g})", [pin_wave(pin, schedule, run.vdd) for pin in range(4)])}

{control_block("save v(vref) i(vmeter) v(xdut.na) v(xdut.nb)", f"tran 50n {_us(stop)}",
              "wrdata search.txt v(vref) i(vmeter) v(xdut.na) v(xdut.nb)")}"""


def tc_temperatures() -> list[float]:
    low, high = trim.TEMP_RANGE_C
    return [float(temp) for temp in np.arange(low, high + TC_STEP_C / 2, TC_STEP_C)]


def tc_deck(run: Settings, code: int) -> str:
    levels = [f"{trim.pin_level(code, pin) * run.vdd:g}" for pin in range(4)]
    temps = " ".join(f"{temp:g}" for temp in tc_temperatures())
    low_v, high_v = trim.VREF_WINDOW_V
    # A .dc sweep of temperature carries each point from the last, and here Newton fails from the last
    # point at every step; the gmin stepping that follows lands on states far from the working one (VREF
    # 0.15 V to 2.5 V from 10 C up at ss_cold). A fresh operating point at each temperature finds the
    # working state at almost every point. Where it does not (VREF 0.25 V with the start-up holding, at
    # -25 C in one sample at tt), the point is read at the end of a transient that starts from that
    # operating point, as a power-up does from its hold; the bench reports each such point, and every
    # point is still checked.
    # The trim leaf's logic runs on starved inverters, whose outputs are held by very small currents, and a
    # fresh operating point can leave them between the rails (VREF 0.29 V at -40 C in one sample at ss_cold).
    # A nodeset puts each at the level that the code gives it, and the start-up released.
    supply = f"{run.vdd:g}"
    guesses = ["v(xdut.xstartup.det)=0", f"v(xdut.startb)={supply}"]
    for pin in range(4):
        level = trim.pin_level(code, pin)
        on, off = (supply, "0") if level else ("0", supply)
        guesses += [f"v(xdut.xtrim.sel{pin})={on}", f"v(xdut.xtrim.sel{pin}_b)={off}",
                    f"v(xdut.xtrim.trim{pin}_n)={off}", f"v(xdut.xtrim.trim{pin}_p)={on}"]
    return f"""* Hearef VREF over temperature at code {code} ({trim.code_to_bits(code)}), corner {run.corner}
{reference_includes(run)}
.temp {SEARCH_TEMP_C:g}
{DC_OPTIONS}
.nodeset {" ".join(guesses)}

{reference_circuit(f"{run.vdd:g}", levels)}

{control_block(f"foreach celsius {temps}", "  option temp=$celsius", "  op", "  let point_vref = v(vref)",
              "  let point_current = i(vmeter)", "  let point_gate = v(xdut.xstartup.det)",
              f"  if (point_vref > {low_v:g}) & (point_vref < {high_v:g}) & (point_gate < 0.5)",
              '    echo "tc_point $celsius"', "    print point_vref", "    print point_current", "    destroy", "  else",
              "    destroy", f"    tran 100n {_us(RESCUE_S)}",
              f"    meas tran rescued_vref avg v(vref) from={_us(RESCUE_S - RESCUE_READ_S)} to={_us(RESCUE_S)}",
              f"    meas tran rescued_current avg i(vmeter) from={_us(RESCUE_S - RESCUE_READ_S)} to={_us(RESCUE_S)}",
              '    echo "tc_rescued $celsius"', "    let point_vref = rescued_vref", "    let point_current = rescued_current",
              '    echo "tc_point $celsius"', "    print point_vref", "    print point_current",
              "    destroy", "  end", "end")}"""


def tc_table(run: Settings, text: str) -> Path:
    """The tc deck's printed points as a table like wrdata's, in the run folder."""
    points = TC_POINT.findall(text)
    for celsius in TC_RESCUED.findall(text):
        print(f"trim_bench: at {celsius} C the operating point was not the working state; "
              f"VREF is read after {RESCUE_S * 1e6:g} us of transient from it", file=sys.stderr)
    if not points:
        raise BenchError(f"the tc deck printed no temperature point (see {run.folder / 'tc'}.log)")
    printed = [float(celsius) for celsius, _, _ in points]
    if printed != tc_temperatures():
        raise BenchError(f"the tc deck printed {len(printed)} temperature points, not the "
                         f"{len(tc_temperatures())} of the range (see {run.folder / 'tc'}.log)")
    path = run.folder / "tc.txt"
    lines = ["# written by trim_bench from the tc deck's printout", "temp-sweep v(vref) i(vmeter)"]
    path.write_text("\n".join(lines + [" ".join(point) for point in points]) + "\n")
    return path


# Running and logs

def log_problems(text: str) -> list[str]:
    return [line.strip()[:200] for line in text.split("\n") if PROBLEM.search(line)]


def analysis_temperatures(text: str) -> list[float]:
    return [float(value) for value in TEMPERATURE.findall(text)]


def run_deck(run: Settings, name: str, deck: str) -> str:
    path = run.folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (run.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(run.folder)

    # No limit in seconds: a deck's run time follows the machine's load, and signoff's own
    # bench time-out bounds the whole run.
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run.folder, env=environment, capture_output=True,
                              text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    text = done.stdout + done.stderr
    (run.folder / f"{name}.log").write_text(text)
    problems = log_problems(text)
    if problems:
        raise BenchError(f"ngspice, {name} deck: {problems[0]} (see {run.folder / name}.log)")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on the {name} deck (see {run.folder / name}.log)")
    if not analysis_temperatures(text):
        raise BenchError(f"the {name} deck ran no analysis (see {run.folder / name}.log)")
    if "Transient op finished" in text:
        print(f"trim_bench: the {name} deck's operating point converged only by the transient fallback", file=sys.stderr)
    return text


# Operating point checks

def read_bench_table(path: Path) -> dict[str, np.ndarray]:
    """A table that a deck wrote, with any fault in it reported as a bench error."""
    try:
        return trim.read_table(path)
    except trim.TrimError as error:
        raise BenchError(str(error)) from None


def column(table: dict[str, np.ndarray], name: str, where: str) -> np.ndarray:
    if name not in table:
        raise BenchError(f"the {where} table has no column {name}")
    return table[name]


def _working(vref: float, current: float, where: str) -> None:
    low, high = trim.VREF_WINDOW_V
    if current < MIN_CURRENT_A:
        raise BenchError(f"supply current {current * 1e6:.3g} uA at {where}, so the reference is not in its working state")
    if not low <= vref <= high:
        raise BenchError(f"VREF {vref:.6g} V at {where}, outside {low:g} V to {high:g} V")


def search_readings(table: dict[str, np.ndarray], schedule: list[Slot]) -> dict[int, float]:
    """VREF at the end of every slot, after checking the slot's current, window and settling."""
    time = column(table, "time", "search")
    vref = column(table, "v(vref)", "search")
    current = column(table, "i(vmeter)", "search")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the search table's time is not increasing")
    if time[-1] < schedule[-1].read:
        raise BenchError(f"the search ran to {time[-1] * 1e6:.4g} us, short of the last slot")

    readings = {}
    for slot in schedule:
        where = f"code {slot.code} ({trim.code_to_bits(slot.code)}), {slot.read * 1e6:.4g} us"
        value = float(np.interp(slot.read, time, vref))
        _working(value, float(np.interp(slot.read, time, current)), where)
        window = (time > slot.read - FLAT_WINDOW_S) & (time < slot.read)
        tail = np.concatenate([vref[window], np.interp([slot.read - FLAT_WINDOW_S, slot.read], time, vref)])
        if tail.max() - tail.min() > FLAT_LIMIT_V:
            raise BenchError(f"VREF still moves {(tail.max() - tail.min()) * 1e3:.3g} mV in the last "
                             f"{FLAT_WINDOW_S * 1e6:g} us of the slot at {where}")
        readings[slot.code] = value
    return readings


def input_error(na, nb):
    """The amplifier's input error Vos, na - nb at balance, as the model and the trim bench both print it."""
    return na - nb


def search_offset(table: dict[str, np.ndarray], schedule: list[Slot]) -> float:
    """Amplifier input error in volts, the mean of every slot's reading.

    The trim code sits after the loop, so every slot must read the same error.
    """
    time = column(table, "time", "search")
    error = input_error(column(table, "v(xdut.na)", "search"), column(table, "v(xdut.nb)", "search"))
    readings = np.array([np.interp(slot.read, time, error) for slot in schedule])
    if readings.max() - readings.min() > OFFSET_SPREAD_V:
        raise BenchError(f"the amplifier input error moves {(readings.max() - readings.min()) * 1e3:.3g} mV "
                         f"across the trim codes")
    if abs(readings.mean()) > OFFSET_LIMIT_V:
        raise BenchError(f"the amplifier input error is {readings.mean() * 1e3:.3g} mV, so the loop does not hold")
    return float(readings.mean())


def temperature_sweep(run: Settings, code: int) -> list[tuple[float, float]]:
    """VREF at each temperature of the range at one code, every point checked for the working state."""
    text = run_deck(run, "tc", tc_deck(run, code))
    return tc_sweep(read_bench_table(tc_table(run, text)))


def tc_sweep(table: dict[str, np.ndarray]) -> list[tuple[float, float]]:
    temps = column(table, "temp-sweep", "temperature")
    vref = column(table, "v(vref)", "temperature")
    current = column(table, "i(vmeter)", "temperature")
    for temp, value, supply in zip(temps, vref, current):
        _working(float(value), float(supply), f"{temp:g} C")
    return list(zip(temps.tolist(), vref.tolist()))


# Bench

def measure(run: Settings) -> dict[str, float]:
    schedule = slots()
    text = run_deck(run, "search", search_deck(run, schedule))
    temperatures = analysis_temperatures(text)
    if any(abs(temp - SEARCH_TEMP_C) > 1e-6 for temp in temperatures):
        raise BenchError(f"the search ran at {', '.join(f'{temp:g}' for temp in temperatures)} C, not {SEARCH_TEMP_C:g} C")
    table = trim.read_table(run.folder / "search.txt")
    readings = search_readings(table, schedule)
    offset = search_offset(table, schedule)
    code = trim.choose_code(readings.items())
    step_min, step_max = trim.step_range(readings.items())

    sweep = temperature_sweep(run, code)
    tc_ppm = trim.box_tc_ppm(sweep)

    # Both decks hold the same circuit and seed, so a DC point far from the
    # transient's value means a second DC solution or a different sample.
    at_room = float(np.interp(SEARCH_TEMP_C, *zip(*sweep)))
    if abs(at_room - readings[code]) > AGREEMENT_V:
        raise BenchError(f"VREF at code {code} is {readings[code]:.6g} V in the transient and {at_room:.6g} V "
                         f"in the DC sweep at {SEARCH_TEMP_C:g} C")
    return {"vref_untrimmed_v": readings[0], "vref_trimmed_v": readings[code], "tc_ppm": tc_ppm, "trim_code": code,
            "step_min_mv": step_min * 1e3, "step_max_mv": step_max * 1e3, "offset_mv": offset * 1e3}


def run_command_bench(name: str, measure_run, errors: tuple[type[Exception], ...] = ()) -> int:
    """Runs measure_run on signoff's settings and prints its figures; a bench fault exits 1 with its reason."""
    try:
        figures = measure_run(settings(dict(os.environ), Path.cwd()))
    except (BenchError, trim.TrimError, *errors) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.10g}")
    return 0


def main() -> int:
    return run_command_bench("trim_bench", measure)


if __name__ == "__main__":
    sys.exit(main())
