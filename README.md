# Hearef

Hearef is a trimmed 1.235 V bandgap reference for a battery and USB power-management chip on SKY130. It runs from 2.7 V to 5.5 V on g5v0d10v5 devices and feeds the chip's regulators and supply monitors. The core is the three-branch bandgap with a 1:8 pnp_05v5 pair and res_high_po R1 and R2, but a two-stage Miller error amplifier, rather than a bare current mirror, forces the Q1 emitter (na) and the top of R1 (nb) to the same voltage, so the PTAT current no longer depends on a mirror's output resistance. A 4-bit R2 trim string, read through a transmission-gate tree, sets VREF.

```
 VDD ──┬──────────────┬──────────────┬─────────────────────── hearef_sources (pg, pcas)
       │ IA           │ IB           │ IOUT
       na             nb             ntop
       │              R1             R2 string, tap0..tap15 ──> hearef_trim ──> VREF
       Q1             Q2 x8          Q3                         (TRIM3..0)
 VSS ──┴──────────────┴──────────────┴───────────────────────
 hearef_amp:     na (-), nb (+) -> pg; its bias is copied from pg
 hearef_startup: pulls pg down and holds the second stage off (startb) until the core carries current
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.7 V to 5.5 V |
| VREF | output | 1.235 V after trim, no DC load, drives 1 pF plus two NMOS pair gates |
| TRIM3..TRIM0 | input | two's complement trim code c (-8 to 7), CMOS levels, must be driven; 0000 is the untrimmed tap |

## Results

Every figure below is from the schematic (transistors with estimated junction and wire loads), since the core is not drawn yet. The rows are from `signoff run signoff/hearef.toml` of commit 9e4e34e on 2026-12-25, as run by .ci/run in a clean clone, and gave the same figures again at d298a67, ed68e02 and 62953fd, whose changes were to comments, to how the benches include the cells, to the Makefile shell and to docs (report in build/signoff/hearef/report.json), over the corners tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high R and C) and ff_hot (ff, 5.5 V, 125 C, low R and C), with each row's own supplies and temperatures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| VREF at code 0, typical | 1.2165 V to 1.2535 V | 1.2340 V | tt |
| VREF at code 0, every corner, 2.7 V and 5.5 V | 1.198 V to 1.272 V | 1.2297 V | ss_cold, 5.5 V |
| Line regulation, 2.7 V to 5.5 V | at most 5 mV | 0.30 mV | ss_cold, -40 C |
| Temperature coefficient after trim | at most 70 ppm/C | 26.8 ppm/C | ff_hot, 3.3 V |
| PSRR at 1 kHz | at least 50 dB | 64.8 dB | ss_cold, 5.5 V |
| Loop phase margin, loaded | at least 50 deg | 74.5 deg | ff_hot, 2.7 V |
| Settling to 1% from a 10 us ramp | at most 50 us | 17.2 us | ss_cold, 2.7 V |
| Trimmed VREF at 27 C, 30 mismatch samples | 1.22265 V to 1.24735 V | 1.2369 V (all within 1.2332 V to 1.2369 V) | tt, 3.3 V |
| Supply current | at most 40 uA | 27.6 uA | tt |
| Model against transistors | at most 1 mV | not built | |
| Untrimmed VREF sigma (reported) | none | 9.9 mV | tt, 30 samples |
| Trimmed temperature coefficient across mismatch (stretch, model) | at most 90 ppm/C | not built | |
| PSRR at 100 kHz (stretch) | at least 30 dB | 34.6 dB | ss_cold, 2.7 V |
| Code 0 within 2 mV of 1.235 V (project row) | 1.233 V to 1.237 V | 1.2340 V | tt |
| Start-up pull-down gate after settling (project row) | at most 0.2 V | 0.028 V | ss_cold, 5.5 V |
| DC loop gain, with its sign (project row) | at least 1000 | 18600 | ss_cold, 5.5 V |

The recorded runs of `make records` on the same tree gave: V_EB of one PNP at 4 uA of 0.716 V (tt), 0.836 V (ss_cold) and 0.527 V (ff_hot); output noise at tap8 from 10 Hz to 100 kHz of 175 uV rms at tt (173 to 179 uV over the corners), equal at VREF; VREF excursions of 23 mV for a 0.5 V step in 0.5 us and 7.4 mV for 2.7 V to 5.5 V in 10 us at tt (up to 24.9 mV and 8.2 mV at ss_cold), with no shift after settling; and the trim tree alone selecting every tap within 2 uV.

## Use

```
make          # power_on at the typical corner: VREF, supply current and settling time
make test     # pytest, then signoff run on every configuration in signoff/
```

`make records` runs the benches that have no row (one PNP, noise, supply steps, the trim tree alone) at the three corners into build/records/.

## Tools

Hearef needs `signoff`, the project's sign-off command, which runs every bench at every corner and holds each figure to the specification. Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which CI prints. It also needs ngspice 45, the sky130A kit under PDK_ROOT, GNU make and Python 3.11 with NumPy and pytest. Magic and netgen will be needed once the core is drawn.

## What is open

signoff/pending lists everything that is not met or not built: the Python error model (model_agreement and the stretch row tc_trimmed_mismatch), the layouts of hearef_pnp, hearef_resistors and hearef_amp_pair with the analog configuration of the drawn core, and the four planted faults. Every transistor row is met on the schematic.

The amplifier's offset sigma is 0.92 mV against a budget of 0.6 mV, so the untrimmed VREF spread is about 10 mV a sigma and some samples use the end codes of the trim range. The design notes in doc/notes/ describe this and the other failures met so far. The review of the plan and the tests that cover each finding are in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; hearef_resistors.spice is typed out by cells/make_resistors.py |
| benches/ | ngspice decks, and the next stage that loads VREF |
| hearef/ | trim search, box temperature coefficient, the trim command bench, the netlist checks |
| signoff/ | configuration, the copied limits, the open items |
| tests/ | pytest; cases/ holds the project's own inputs |
| doc/ | design review, design notes |

## References

- A. Pajkanovic, V. Malbasa, "Bandgap Voltage Reference in 130nm: Design and Schematic Level Simulation", section III (the three-branch core that Hearef improves on).
- M. A. Pourjavad, "Design a Low Voltage Band Gap Reference by Utilizing CMOS 0.18 um", section II (the amplifier-equalised core).
