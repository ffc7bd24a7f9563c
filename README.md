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
| VREF | output | 1.235 V after trim, no DC load; needs 1 pF plus two NMOS pair gates on it to hold its transit figures (datasheet, section Power-up and supply transits) |
| TRIM3..TRIM0 | input | two's complement trim code c (-8 to 7), CMOS levels; 0000 is the untrimmed tap, and an open pin is pulled to 0 by 0.1 uA to 0.25 uA |
| EN | input | enable, CMOS levels; high runs the reference, low or open switches it off to a few nA, tie to VDD to start by itself |

## Results

The rows below are from .ci/run in a clean clone of commit ffe259b with an empty HOME, which calls `make test`: pytest (216 passed), the layouts, `signoff run signoff/hearef.toml` (SIGNOFF OPEN: only the project rows startup_margin and wake_margin fail, both listed in signoff/pending; all four planted faults caught) and `signoff run signoff/hearef_core.toml` (SIGNOFF PASS). The corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high R and C) and ff_hot (ff, 5.5 V, 125 C, low R and C), with each row's own supplies and temperatures. Every bench of the whole reference loads VREF with the next stage (1 pF and two NMOS pair gates). In every row of the whole reference the three drawn leaves are the extracted netlists (the resistor array with its wiring resistance, the others with capacitance only) and the other leaves are schematics with estimated wire loads, so each figure comes from a mix of extracted core and schematic. The model's rows come from the error model.

| Row | Limit | Worst | Where |
|---|---|---|---|
| VREF at code 0, typical | 1.2165 V to 1.2535 V | 1.2350 V | tt |
| VREF at code 0, every corner, 2.7 V and 5.5 V | 1.198 V to 1.272 V | 1.2309 V | ss_cold, 2.7 V |
| Line regulation, 2.7 V to 5.5 V | at most 5 mV | 0.269 mV | ff_hot, 125 C |
| Temperature coefficient after trim | at most 70 ppm/C | 27.8 ppm/C | ff_hot, 3.3 V |
| PSRR at 1 kHz | at least 50 dB | 59.3 dB | ff_hot, 2.7 V |
| Loop phase margin, loaded | at least 50 deg | 66.9 deg | ff_hot, 2.7 V |
| Settling to 1% from a 10 us ramp | at most 50 us | 37.7 us | ss_cold, 2.7 V |
| Trimmed VREF at 27 C, 30 mismatch samples | 1.22265 V to 1.24735 V | 1.2331 V to 1.2369 V | tt, 3.3 V |
| Supply current | at most 40 uA | 26.4 uA | tt |
| Model against transistors, VREF at code 0 from -40 C to 125 C | at most 1 mV | 0.142 mV | tt |
| Untrimmed VREF sigma (reported) | none | 5.7 mV | tt, 30 samples |
| Trimmed temperature coefficient across mismatch (stretch, model) | at most 90 ppm/C | 49.5 ppm/C (30 samples, mean 29.9 ppm/C) | tt, 3.3 V |
| PSRR at 100 kHz (stretch) | at least 30 dB | 34.2 dB | ff_hot, 2.7 V |
| Code 0 within 2 mV of 1.235 V (project row) | 1.233 V to 1.237 V | 1.2350 V | tt |
| Start-up pull-down gate after settling (project row) | at most 0.2 V | 0.014 V | ff_hot, 5.5 V |
| DC loop gain, with its sign (project row) | at least 1000 | 20424 | ff_hot, 5.5 V |
| Peak VREF at power-up from a 10 us ramp (project row) | at most 5% | 0.015% | ff_hot, 5.5 V |
| Peak VREF over 100 us ramps to 2.7 V and 5.5 V (project row ramp_peak) | at most 5% | 0.124% | ff_hot, 5.5 V |
| Peak VREF over a 1 ms ramp to 2.7 V (project row ramp_peak_slow) | at most 5% | 0.048% | ss_cold |
| Peak VREF after dips from 3.3 V to 2.0 V, 1.5 V, 1.0 V and 0 V, 1 us and 10 us edges (project row dip_peak) | at most 5% | 2.97% | ss_cold, 1 us edges |
| VREF error through steps 2.7 V to 5.5 V and back in 1 us and 0.5 V in 0.5 us (project row step_error) | at most 5% either way | 3.31% | ff_hot |
| Supply current change from 2.7 V to 2.6 V, -40 C and 125 C (project row supply_floor) | within 1% | -0.26% | ss_cold, -40 C |
| Supply current at typical with 30% margin (project row) | at most 28 uA | 26.4 uA | tt |
| Supply current at every corner, 2.7 V and 5.5 V (project row) | at most 40 uA | 31.8 uA | ff_hot, 5.5 V |
| Settling with 30% margin (project row startup_margin) | at most 35 us | 37.7 us, not met | ss_cold, 2.7 V |
| PSRR at 1 kHz with 6 dB of margin (project row) | at least 56 dB | 59.3 dB | ff_hot, 2.7 V |
| Smallest step between successive codes (project row) | at least 3.4 mV | 3.897 mV | ss_cold |
| Largest step between successive codes (project row) | at most 4.4 mV | 3.926 mV | ff_hot |
| Amplifier input error sigma (project row) | at most 0.5 mV | 0.370 mV | tt, 30 samples |
| Trimmed TC of each of 30 samples (project row) | at most 70 ppm/C | 55.3 ppm/C (mean 29.2 ppm/C) | tt, 3.3 V, sample 9 |
| The model's own VREF at code 0, 27 C (project row) | 1.2165 V to 1.2535 V | 1.2350 V | tt |
| Model against transistors under each named change (three project rows) | at most 1 mV | 0.142 mV | tt |
| Supply current with EN low, typical (project row) | at most 10 nA | 0.60 nA | tt |
| Supply current with EN low, 125 C, 5.5 V (project row) | at most 1 uA | 2.1 nA | ff_hot |
| VREF 20 us after EN falls (project row) | at most 10 mV | 0.023 mV | ff_hot |
| EN rising to VREF within 1% (project row wake) | at most 30 us | 28.8 us | ff_hot, 2.7 V |
| Waking with 30% margin (project row wake_margin) | at most 21 us | 28.8 us, not met | ff_hot, 2.7 V |
| Peak VREF after EN rises (project row) | at most 5% | 0.0001% | ss_cold, 5.5 V |
| Supply current with EN open through a ramp and a 2.7 V to 5.5 V step, typical and 125 C (two project rows) | at most 10 nA and 1 uA | 2.0 nA and 2.4 nA | tt, ff_hot |

The drawn core (`signoff run signoff/hearef_core.toml` on the tree of commit d342c13) ends in SIGNOFF PASS: Magic's and the kit's KLayout DRC find nothing, LVS matches for all three leaves, the resistor array is extracted with its wiring resistance, and each leaf holds a row on a figure that does not move with the corner. Its three planted layout faults are caught.

| Leaf | Row | Limit | Figure | Area |
|---|---|---|---|---|
| hearef_pnp | exp(dV_EB / phiT) of Q1 against the eight Q2 | 7.84 to 8.36 | 8.200 to 8.217 | 1403 um2 |
| hearef_resistors | R2/R1 at tap8, with wiring resistance | 9.45 to 9.55 | 9.490 to 9.492 | 3012 um2 |
| hearef_amp_pair | input offset sigma, 30 samples | at most 0.5 mV | 0.408 mV | 31297 um2 |
| hearef_amp_pair | input offset mean, 30 samples | -0.5 mV to 0.5 mV | -0.160 mV | |
| hearef_amp_pair | sign of the pair's gain | 1 | 1 | |

The kit's reverse Early voltage and beta put the PNP figure 2.5% above 8 at every corner, so its window runs from 2% below 8 to 2% above 8.2. A lost Q2 reads about 7.16. Every R1 and R2 unit carries the same interconnect, so the wiring is in the ratio by construction; one R2 unit shorted reads 9.42.

![The drawn core: PNP array, resistor array and amplifier pair](doc/core_layout.png)

The picture is made by doc/render_core.py from the built layouts (`make core_png`).

Of the binding rows, the settling (37.7 us against 50 us, 25% of margin) and the wake-up (28.8 us against 30 us at these corners) keep less than the 30% margin the project asks, and both are open in signoff/pending with their attempts (see What is open). So do four rows that are met with less margin: the supply current at every corner (31.8 uA against the 40 uA of that project row; the specification's own row at typical keeps 34%), the trimmed TC of the worst of 30 samples (55.3 ppm/C against 70 ppm/C, 21%), the amplifier's input error sigma (0.370 mV against 0.5 mV, 26%) and, in the drawn core, the pair's offset sigma (0.408 mV against 0.5 mV, sized for about 0.4 mV). PSRR keeps 9.3 dB over its 50 dB and the phase margin 16.9 degrees over its 50. The power-up waveforms also show what no row holds: while the start-up holds the core, the amplifier's clamp runs in a limit cycle of about 2 MHz and the supply current peaks at up to 109 uA (tt, 5.5 V) for about 20 us (datasheet, section Power-up and supply transits).

The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings` on commit d342c13, SIGNOFF PASS): every block works at all five and holds every row, and the power-up settling is longest there, 45.0 us at ff, 2.7 V, 125 C with high R and C.

## Records

The recorded runs outside CI, `make records` (`signoff sim` at tt, ss_cold and ff_hot) on commit d342c13, gave: output noise at tap8 from 10 Hz to 100 kHz of 140 uV rms at tt (125 uV to 168 uV over the corners) and from 0.1 Hz to 10 Hz of 64.7 uV rms (62.0 uV to 65.5 uV), with VREF within 0.1 uV of it; an output resistance at VREF of 146 kOhm at tt (130 kOhm to 171 kOhm), so 27 nA of load moves VREF by a trim step; for the code step from 1000 to 0111 and back, a VREF glitch within 0.28 mV at tt and ff_hot and 1.49 mV at ss_cold beyond the two settled values; the trim tree alone selecting every tap within 0.5 uV and settling within 4.7 us; V_EB of one PNP at 4 uA of 0.716 V (tt), 0.836 V (ss_cold) and 0.527 V (ff_hot); and a lowest Vds - Vdsat at 2.7 V of 250 mV (tt), 202 mV (ss_cold) and 165 mV (ff_hot) over every device of the amplifier, sources and start-up (`make headroom`).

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

`make records` runs the benches that have no row (one PNP, noise, the trim tree alone, the trim pins, the headroom table and the output resistance) at the three corners into build/records/.

CI (.ci/run in a clean clone of commit ffe259b, empty HOME, this machine's 8 cores) took 35 min 30 s of wall clock and 4 h 7 min of CPU time (14773 s user and 56 s system, measured with /usr/bin/time). The same run on commit 86af58c, which changed the plotting script, the documents and the trim bench's Python but no deck's analyses, gave every row the same figure and the same verdicts in 35 min 12 s and 4 h 7 min (14754 s user, 56 s system). Most of it is the trim bench (a fresh operating point at each of 34 temperatures for each of 33 runs) and the error model (30 samples and four nominal runs). On a machine with 2 cores that CPU time is about 2 h 4 min, beyond a CI limit of 120 minutes. On commit 82d1144, which changed only documents and the reason text of one row of signoff/pending, .ci/run in a clean clone with an empty HOME gave every row the same figure and the same verdicts but took 1 h 43 min 54 s of wall clock and 12 h 5 min of CPU time (43373 s user, 152 s system) on the 8 cores of this machine (Intel Xeon at 2.0 GHz), about three times the CPU time of the runs above. The cause of that difference was not looked into. That run would take about 6 h on 2 cores. On commit 1729cb3 (documents only), .ci/run in a fresh clone beside the shared lock with an empty HOME and CI=true, whose signoff run also compared the limits with the lock (PASS), gave the same figures and verdicts in 1 h 35 min 42 s of wall clock and 11 h 22 min of CPU time (40768 s user, 143 s system), and `make` in a fresh clone with an empty HOME took 56 s (VREF 1.235 V, 26.36 uA).

## Tools

Hearef needs `signoff`, the project's sign-off command, which runs every bench at every corner, checks the drawn layouts and holds each figure to the specification. Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending, which CI prints. It also needs ngspice 45, the sky130A kit under PDK_ROOT, Magic, netgen and KLayout, GNU make and Python 3.11 with NumPy, Matplotlib and pytest. The set-up installs the tools and Python packages but neither signoff nor the kit, and the distribution's ngspice package can be older than 45. The picture of the layout uses KLayout's Python module. signoff's table labels every figure of signoff/hearef.toml 'schematic', the model's included; its notes list the leaves that are schematics, and the three drawn leaves are simulated extracted.

The benches set no limit in seconds. Loops and searches are bounded by count, and signoff's own bench time-out bounds a run, so a slow or busy machine gives the same verdict as a fast one.

## What is open

signoff/pending lists everything that is not met or not built, and CI prints it:

- startup_margin and wake_margin, project rows that hold the power-up settling and the wake-up from EN 30% inside their limits (35 us and 21 us). Both limits themselves are met at the three sign-off corners, where the settling takes up to 37.7 us and the wake-up up to 28.8 us. At 2.7 V and 125 C with tt or ss transistors, which no sign-off corner runs, the wake-up takes longer than 30 us and fails the wake row itself. The start-up's hold ends only once pg has slewed down to its preset against the Miller capacitor, and the 10 pF filter on ntop and the trim tree's drivers add about 10 us. Three attempts on the settling, the last of them also run on the wake-up, are recorded in the design note on the supply dip, section "The clamp itself".
- The leaves hearef_sources, hearef_amp_stage, hearef_startup and hearef_trim, the top cell hearef with signoff/hearef_block.toml, the views (GDS, LEF, symbol and blackbox) and the planted fault fault_top_wiring, which the architecture's section Layout builds in the second release.

Every other row holds at the sign-off corners. The rows met with less than 30% of margin are listed under Results: the supply current at every corner, the trimmed TC of the worst sample, the amplifier's input error sigma and the pair's offset sigma. PSRR at 100 kHz, a stretch row, is 4.2 dB over its 30 dB.

CI's CPU time, 4 h 7 min in the runs of ffe259b and 86af58c and 11 h 22 min to 12 h 5 min in the runs of 82d1144 and 1729cb3 (see Use), would take about 2 h 4 min and up to 6 h on 2 cores, beyond a 120-minute CI limit. Each operating point of the whole reference needs ngspice's gmin stepping (about 4 s), and the trim bench solves 34 of them for each of its 33 runs.

The design notes in doc/notes/ describe every failure met so far, with its cause and fix. The review of the plan and of the builds, and the test or run that covers each finding, are in doc/design_review.rst.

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
