# Hearef

Hearef is a trimmed 1.235 V bandgap reference for a battery and USB power-management chip on SKY130. It runs from 2.7 V to 5.5 V on g5v0d10v5 devices and feeds the chip's regulators and supply monitors. The core is the three-branch bandgap with a 1:8 pnp_05v5 pair and res_high_po R1 and R2, but a two-stage Miller error amplifier, rather than a bare current mirror, forces the Q1 emitter (na) and the top of R1 (nb) to the same voltage, so the PTAT current no longer depends on a mirror's output resistance. A 4-bit R2 trim string, read through a transmission-gate tree, sets VREF. The PNP array, the resistor array and the amplifier's input pair, sinks and mirror are drawn in Magic and simulated extracted. A Python error model predicts VREF over temperature from separate runs of the blocks.

The [datasheet](doc/datasheet.md) is written for integrators, and the [error model](doc/model.md) describes how the model is built and how far it agrees with the transistors.

```
 VDD ──┬──────────────┬──────────────┬─────────────────────── hearef_sources (pg, pcas)
       │ IA           │ IB           │ IOUT
       na             nb             ntop
       │              R1             R2 string, tap0..tap15 ──> hearef_trim ──> VREF
       Q1             Q2 x8          Q3                         (TRIM3..0)
 VSS ──┴──────────────┴──────────────┴───────────────────────
 hearef_amp:     na (-), nb (+) -> pg; its own Vgs/R bias, and a replica clamp that keeps the second stage on
 hearef_startup: holds pg at a preset current (startb low) until the core carries current and the amplifier's
                 tail has headroom (ready), then lets go with hysteresis
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.7 V to 5.5 V |
| VREF | output | 1.235 V after trim, no DC load, drives 1 pF plus two NMOS pair gates |
| TRIM3..TRIM0 | input | two's complement trim code c (-8 to 7), CMOS levels; 0000 is the untrimmed tap, and an open pin is pulled to 0 by 0.1 uA to 0.25 uA |
| EN | input | enable, CMOS levels; high runs the reference, low or open switches it off to a few nA, tie to VDD to start by itself |

## Results

The rows below are from `make datasheet` on commit 12fb72c, which runs `signoff run signoff/hearef.toml` (SIGNOFF OPEN, only dip_peak failing, all three planted faults caught), and from `signoff run signoff/hearef_core.toml` on the same tree (SIGNOFF PASS). The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high R and C) and ff_hot (ff, 5.5 V, 125 C, low R and C), with each row's own supplies and temperatures. In every row of the whole reference the three drawn leaves are the extracted netlists (capacitance only) and the other leaves are schematics with estimated wire loads, so each figure comes from a mix of extracted core and schematic. The model's rows come from the error model. .ci/run in a clean clone with an empty HOME at commit 2ada500, which adds documents and plots only, gave the same figures (pytest 184 passed, the same two verdicts, about 21 minutes).

| Row | Limit | Worst | Where |
|---|---|---|---|
| VREF at code 0, typical | 1.2165 V to 1.2535 V | 1.2343 V | tt |
| VREF at code 0, every corner, 2.7 V and 5.5 V | 1.198 V to 1.272 V | 1.2305 V | ss_cold, 2.7 V |
| Line regulation, 2.7 V to 5.5 V | at most 5 mV | 0.072 mV | ss_cold, 125 C |
| Temperature coefficient after trim | at most 70 ppm/C | 26.4 ppm/C | ff_hot, 3.3 V |
| PSRR at 1 kHz | at least 50 dB | 72.8 dB | ff_hot, 2.7 V |
| Loop phase margin, loaded | at least 50 deg | 70.8 deg | ff_hot, 3.3 V |
| Settling to 1% from a 10 us ramp | at most 50 us | 16.3 us | tt, 2.7 V |
| Trimmed VREF at 27 C, 30 mismatch samples | 1.22265 V to 1.24735 V | 1.2369 V (all within 1.2332 V to 1.2369 V) | tt, 3.3 V |
| Supply current | at most 40 uA | 32.4 uA | tt |
| Model against transistors, VREF at code 0 from -40 C to 125 C | at most 1 mV | 0.137 mV | tt |
| Untrimmed VREF sigma (reported) | none | 5.6 mV | tt, 30 samples |
| Trimmed temperature coefficient across mismatch (stretch, model) | at most 90 ppm/C | 49.2 ppm/C (30 samples, mean 32.3 ppm/C) | tt, 3.3 V |
| PSRR at 100 kHz (stretch) | at least 30 dB | 33.8 dB | ff_hot, 2.7 V |
| Code 0 within 2 mV of 1.235 V (project row) | 1.233 V to 1.237 V | 1.2343 V | tt |
| Start-up pull-down gate after settling (project row) | at most 0.2 V | 0.040 V | ff_hot, 5.5 V |
| DC loop gain, with its sign (project row) | at least 1000 | 22256 | ff_hot, 5.5 V |
| Peak VREF at power-up, above settled (project row) | at most 5% | 1.7% | ff_hot, 5.5 V |
| Peak VREF after a supply dip, above settled (project row) | at most 5% | 52.0%, not met | ss_cold, 3.3 V |
| Smallest step between successive codes (project row) | at least 3.4 mV | 3.896 mV | ss_cold |
| Largest step between successive codes (project row) | at most 4.4 mV | 3.897 mV | ff_hot |
| Amplifier input error sigma (project row) | at most 0.5 mV | 0.363 mV | tt, 30 samples |
| Trimmed TC of each of 30 samples (project row) | at most 70 ppm/C | 49.7 ppm/C | tt, 3.3 V |
| The model's own VREF at code 0, 27 C (project row) | 1.2165 V to 1.2535 V | 1.2343 V | tt |
| Model against transistors under each named change (three project rows) | at most 1 mV | 0.137 mV | tt |

The drawn core (`signoff/hearef_core.toml`) ends in SIGNOFF PASS: Magic's and the kit's KLayout DRC find nothing, LVS matches for all three leaves, and each leaf holds a row on a figure that does not move with the corner.

| Leaf | Row | Limit | Figure | Area |
|---|---|---|---|---|
| hearef_pnp | exp(dV_EB / phiT) of Q1 against the eight Q2 | 7.84 to 8.36 | 8.200 to 8.217 | 1403 um2 |
| hearef_resistors | R2/R1 at tap8 | 9.45 to 9.55 | 9.500 | 3012 um2 |
| hearef_amp_pair | input offset sigma, 30 samples | at most 0.5 mV | 0.448 mV | 21402 um2 |

The kit's reverse Early voltage and beta put the PNP figure 2.5% above 8 at every corner, so its window runs from 2% below 8 to 2% above 8.2. A lost Q2 reads about 7.16. One R2 unit shorted reads 9.43.

![The drawn core: PNP array, resistor array and amplifier pair](doc/core_layout.png)

The picture is made by doc/render_core.py from the built layouts (`make core_png`).

Every binding row keeps at least 30% of its limit as margin (6 dB for PSRR, 10 degrees for phase margin) except the supply current, at 32.4 uA against 40 uA (19%). The amplifier's own bias, its clamp reference and the ready replica, which bound the start-up, and the trim pins' bias draw about 5 uA more than the first build (27.6 uA), and halving the amplifier's bias currents brought back 21% of start-up overshoot at ss, -40 C.

The crossings of process, supply, temperature and passives are in doc/crossings.md. Every block works at all five and holds every row but the dip.

In the same `make datasheet` run of 12fb72c, the output noise at tap8 from 10 Hz to 100 kHz is 147 uV rms at tt in the model bench's .noise of the whole reference, and the model gives 149.5 uV rms. The amplifier's input noise is the main contributor (42% of the power, reaching VREF about ten times over), with the PNP array's shot and 1/f noise close behind (41%), then the resistors (11%) and the sources (6%). The kit's res_high_po has no 1/f noise, so the resistors' share below a few kilohertz is a lower bound.

## Records

The recorded runs outside CI, with `signoff sim` at tt, ss_cold and ff_hot on the tree of commit 79a1d86, gave: output noise at tap8 from 10 Hz to 100 kHz of 147 uV rms at tt (134 uV to 169 uV over the corners), with VREF within 0.1 uV of it; for the code step from 1000 to 0111 and back, a VREF glitch within 0.42 mV beyond the two settled values and tap kicks of 17 mV to 30 mV; a crossing current of a slowly ramped pin within 0.96 uA and 99 nA to 247 nA into a pin held high; the trim tree alone selecting every tap within 0.48 uV and settling within 4.7 us; V_EB of one PNP at 4 uA of 0.716 V (tt), 0.836 V (ss_cold) and 0.527 V (ff_hot); and, for the supply dips with 1 us edges, peaks of 54% to 91% on the return from 1.5 V and under 0.2% on the return from 0 V, with recovery to 1% within 8.0 us. The supply-step bench (`make supply_step`) was not rerun for this build, because signoff refuses a deck that never uses {vdd} and this deck sets its own supply levels.

## Use

`make` and `make test` set up a fresh machine themselves. Their first step, `make setup`, runs .ci/setup, which installs whichever of make, ngspice, magic, netgen-lvs and klayout is missing with apt-get (as root, or through sudo), and whichever of NumPy, Matplotlib and pytest the Python in use lacks with pip. It then checks that PDK_ROOT (by default /opt/pdk) holds sky130A and that signoff is installed, and the layouts are built before any simulation. On a machine without make, run `.ci/setup` once by hand. CI runs .ci/run, which calls `make test`.

```
make          # set-up and layouts, then power_on at the typical corner: VREF, supply current and settling time
make test     # set-up, pytest, the drawn layouts, then signoff run on every configuration in signoff/
make unit     # set-up and pytest only
make layout   # build/layout/*.gds from the Magic scripts in layout/
make crossings  # every block's shortest bench at the five crossings
make datasheet  # a whole signoff run, then the plots of doc/plots/ and the picture of the core from it
```

`make records` runs the benches that have no row (one PNP, noise, supply steps, the trim tree alone, the trim pins, the supply dips with 1 us edges) at the three corners into build/records/.

## Tools

Hearef needs `signoff`, the project's sign-off command, which runs every bench at every corner, checks the drawn layouts and holds each figure to the specification. Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which CI prints. It also needs ngspice 45, the sky130A kit under PDK_ROOT, Magic, netgen and KLayout, GNU make and Python 3.11 with NumPy, Matplotlib and pytest. The set-up installs the tools and Python packages but neither signoff nor the kit, and the distribution's ngspice package can be older than 45. The picture of the layout uses KLayout's Python module. signoff's table labels every figure of signoff/hearef.toml 'schematic', the model's included; its notes list the leaves that are schematics, and the three drawn leaves are simulated extracted.

The benches set no limit in seconds. Loops and searches are bounded by count, and signoff's own bench time-out bounds a run, so a slow or busy machine gives the same verdict as a fast one.

## What is open

signoff/pending lists everything that is not met: the project row dip_peak alone. Every row of the specification is now built.

The return from a supply dip to 1.5 V overshoots by 27% to 52% at every corner. At that supply the start-up lets go while the supply is still rising and the amplifier's tail has little headroom, and the starting state itself lets pg fall behind the rising supply. Seven attempts are recorded in the design note on the supply dip. With every row of the specification now built, the row was analysed for out_of_reach and is not: a starting state that regulates on a rising supply has not been tried, so the row stays open with its figure. The dip to 0 V recovers like a power-up.

The design notes in doc/notes/ describe this and every other failure met so far. The review of the plan and of the first build, and the test or run that covers each finding, are in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; hearef_resistors.spice is typed out by cells/make_resistors.py |
| layout/ | one Magic script a drawn leaf |
| benches/ | ngspice decks, and the next stage that loads VREF |
| hearef/ | trim search, box temperature coefficient, code steps, the trim command bench, the error model and its command bench, the noise of each block, the netlist checks |
| signoff/ | configurations, the copied limits, the open items |
| crossings/ | the configuration of the crossings, run outside CI |
| tests/ | pytest; cases/ holds the project's own inputs, faults/ among them |
| doc/ | datasheet, error model, design review, crossings, design notes, the plots (doc/plots/, drawn by doc/plots.py from a run, which names the run's commit in doc/plots/run.txt) and the picture of the core with its script |

## References

- A. Pajkanovic, V. Malbasa, "Bandgap Voltage Reference in 130nm: Design and Schematic Level Simulation", section III (the three-branch core that Hearef improves on).
- M. A. Pourjavad, "Design a Low Voltage Band Gap Reference by Utilizing CMOS 0.18 um", section II (the amplifier-equalised core).
