# Hearef datasheet

Hearef is a trimmed 1.235 V bandgap voltage reference for SKY130, built on g5v0d10v5 devices for a battery and USB power-management chip. It runs from 2.7 V to 5.5 V over -40 C to 125 C, draws about 32 uA, and drives the gates and the 1 pF of the regulators and supply monitors that follow it. A 4-bit code trims VREF in 3.9 mV steps. It starts by itself from a supply ramp when EN is tied to VDD, and EN low switches it off to a few nanoamps.

The core is a three-branch bandgap with a 1:8 pnp_05v5 array and res_high_po resistors. A two-stage Miller amplifier holds the Q1 emitter and the top of R1 at the same voltage, and cascoded PMOS sources copy the PTAT current into the output branch, where a 16-tap R2 string and a transmission-gate tree select VREF. The PNP array, the resistor array and the amplifier's input pair with its sinks and mirror are drawn, and every figure of the whole reference below is simulated with those three leaves extracted (capacitance only) and the rest as schematics with estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 5.5 V |
| VSS | supply | ground, also the PNP collectors and the substrate |
| VREF | output | 1.235 V after trim, for high-impedance loads only |
| TRIM3..TRIM0 | input | trim code, two's complement, TRIM3 is the sign; CMOS levels referred to VDD, each pulled to 0 when open |
| EN | input | enable, CMOS levels referred to VDD; high runs the reference, low or open switches it off |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 2.7 V to 5.5 V |
| Temperature | -40 C to 125 C |
| Load on VREF | no DC current; up to 1 pF and two NMOS pair gates, as in the characterisation bench |
| TRIM pins | held at VSS or VDD in operation; an open pin reads 0 (pull-down of 0.1 uA to 0.25 uA in the recorded `make trim_step` run on commit 79a1d86) |
| Supply ramp | characterised with a 10 us ramp from 0 V |
| EN | held at VSS or VDD; tied to VDD for a reference that starts by itself |

Unless a figure names another run, it comes from `make datasheet` on commit 12fb72c. The process corners used throughout are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high resistor and capacitor values) and ff_hot (ff, 5.5 V, 125 C, low values), each with the supplies and temperatures its row names.

## Characteristics

All figures of the whole reference and of the model come from `make datasheet` on commit 12fb72c (`signoff run signoff/hearef.toml`, verdict SIGNOFF OPEN with only the supply-dip row failing, as listed below). The drawn-leaf figures come from `signoff run signoff/hearef_core.toml` on the same tree (SIGNOFF PASS). "Typical" is the tt figure at 3.3 V and 27 C, or at the supplies or temperatures the row itself names. "Transistors" means the whole reference with its three drawn leaves extracted. Note that signoff's own table labels every figure of signoff/hearef.toml "schematic", including the model's and those with extracted leaves.

### Rows of the specification

| Row | Limit | Typical | Worst (where) | Measured on |
|---|---|---|---|---|
| VREF at code 0, typical | 1.2165 V to 1.2535 V | 1.2343 V | 1.2343 V (tt) | transistors |
| VREF at code 0, every corner, 2.7 V and 5.5 V | 1.198 V to 1.272 V | 1.2343 V | 1.2305 V (ss_cold, 2.7 V) | transistors |
| Line regulation, 2.7 V to 5.5 V, -40 C and 125 C | at most 5 mV | 0.044 mV (-40 C) | 0.072 mV (ss_cold, 125 C) | transistors |
| Temperature coefficient after trim, -40 C to 125 C | at most 70 ppm/C | 25.5 ppm/C | 26.4 ppm/C (ff_hot) | transistors |
| PSRR at 1 kHz | at least 50 dB | 76.0 dB | 72.8 dB (ff_hot, 2.7 V) | transistors |
| Loop phase margin, loaded by the next stage | at least 50 deg | 75.5 deg | 70.8 deg (ff_hot, 3.3 V) | transistors |
| Settling to 1% from the start of a 10 us ramp (2.7 V and 5.5 V) | at most 50 us | 16.3 us (2.7 V) | 16.3 us (tt, 2.7 V) | transistors |
| Trimmed VREF at 27 C, 30 mismatch samples | 1.22265 V to 1.24735 V | 1.2350 V (mean) | 1.2332 V to 1.2369 V | transistors |
| Supply current, 3.3 V, 27 C | at most 40 uA | 32.4 uA | 32.4 uA (tt) | transistors |
| Model against transistors, VREF over temperature | at most 1 mV | 0.137 mV | 0.137 mV (tt) | model and transistors |
| Untrimmed VREF sigma at 27 C, reported | none | 5.6 mV | 5.6 mV (30 samples) | transistors |
| Temperature coefficient after trim across mismatch (stretch) | at most 90 ppm/C | 32.3 ppm/C (mean) | 49.2 ppm/C (sample 4 of 30) | model |
| PSRR at 100 kHz (stretch) | at least 30 dB | 36.0 dB | 33.8 dB (ff_hot, 2.7 V) | transistors |

### Project rows

These rows hold the cases found in the design review.

| Row | Limit | Typical | Worst (where) | Measured on |
|---|---|---|---|---|
| Code 0 within 2 mV of 1.235 V | 1.233 V to 1.237 V | 1.2343 V | 1.2343 V (tt) | transistors |
| Start-up pull-down gate after settling | at most 0.2 V | 0.007 V (2.7 V) | 0.040 V (ff_hot, 5.5 V) | transistors |
| DC loop gain with its sign | at least 1000 | 57282 | 22256 (ff_hot, 5.5 V) | transistors |
| Peak VREF at power-up above its settled value | at most 5% | 0.0% | 1.7% (ff_hot, 5.5 V) | transistors |
| Peak VREF after a supply dip above its settled value | at most 5% | 37.0% | 52.0% (ss_cold), not met | transistors |
| Smallest step between successive codes | at least 3.4 mV | 3.896 mV | 3.896 mV (ss_cold) | transistors |
| Largest step between successive codes | at most 4.4 mV | 3.896 mV | 3.897 mV (ff_hot) | transistors |
| Amplifier input error sigma, 30 samples | at most 0.5 mV | 0.363 mV | 0.363 mV | transistors |
| Trimmed TC of each of 30 samples | at most 70 ppm/C | 30.0 ppm/C (mean) | 49.7 ppm/C (sample 23) | transistors |
| Model's own VREF at code 0, 27 C | 1.2165 V to 1.2535 V | 1.2343 V | 1.2343 V (tt) | model |
| Model against transistors, R1-branch PMOS 2% wider in both | at most 1 mV | 0.135 mV | 0.135 mV (tt) | model and transistors |
| Model against transistors, output PMOS 2% wider in both | at most 1 mV | 0.137 mV | 0.137 mV (tt) | model and transistors |
| Model against transistors, +3 mV on the output PMOS in both | at most 1 mV | 0.136 mV | 0.136 mV (tt) | model and transistors |

### Drawn leaves

| Leaf | Row | Limit | Figure over the corners | Area |
|---|---|---|---|---|
| hearef_pnp | exp(dV_EB / phiT) of Q1 against the eight Q2 at equal currents | 7.84 to 8.36 | 8.200 to 8.217 | 1403 um2 |
| hearef_resistors | R2/R1 at tap8 | 9.45 to 9.55 | 9.500 | 3012 um2 |
| hearef_amp_pair | input offset sigma, 30 samples | at most 0.5 mV | 0.448 mV | 21402 um2 |

Magic's and the kit's KLayout DRC report no errors and netgen LVS matches all three leaves.

## Curves

![VREF over temperature after trim at the three corners](plots/tc.png)

The trim search picks the code nearest 1.235 V at 27 C, and the box of each curve gives its temperature coefficient. The curvature of V_EB is not corrected, so every curve is a parabola with its top near 50 C.

![VREF over supply at each corner and temperature end](plots/line.png)

![PSRR over frequency](plots/psrr.png)

![Loop gain and phase](plots/loop.png)

The loop is broken between the amplifier's output and pg, with the next stage as load.

![Trimmed VREF and trimmed TC over 30 mismatch samples](plots/samples.png)

The transistor histogram is the trim bench's, and the model's is drawn over it. The two sets have different mismatch draws and are compared as distributions.

## Trim

The code c runs from -8 to 7 and selects tap c + 8 of the R2 string. VREF moves by about 3.9 mV a code (3.896 mV to 3.897 mV between successive codes at every corner), so VREF(c) is close to VREF(0) + 3.9 mV x c, and the range is -31 mV to +27 mV about code 0.

| TRIM3..TRIM0 | Code | Tap | VREF change from code 0 |
|---|---|---|---|
| 1000 | -8 | tap0 | -31.2 mV |
| 1100 | -4 | tap4 | -15.6 mV |
| 1111 | -1 | tap7 | -3.9 mV |
| 0000 | 0 | tap8 | 0 |
| 0001 | 1 | tap9 | +3.9 mV |
| 0100 | 4 | tap12 | +15.6 mV |
| 0111 | 7 | tap15 | +27.3 mV |

The code may change while the reference runs. The recorded code step from 1000 to 0111 (tap0 to tap15) at every corner gave a VREF glitch within 0.42 mV beyond the two settled values (`make trim_step`, run on commit 79a1d86). In the same recorded run a pin ramped slowly draws at most 0.96 uA while it crosses its threshold.

## Start-up and supply dips

![Power-on at the typical corner](plots/power_on.png)

From a 10 us ramp VREF settles within 1% in 13.3 us to 16.3 us, and its peak stays within 1.7% of the settled value at every corner and at 2.7 V, 3.3 V and 5.5 V. The start-up holds the sources at a preset current until the core carries current and the amplifier reports headroom, then lets go with hysteresis, so a zero-current state can't persist.

![Supply dips from 3.3 V to 1.5 V and to 0 V](plots/supply_dip.png)

A dip to 0 V recovers like a power-up. A dip to 1.5 V for 20 us does not: while the supply climbs back over its 10 us edge, VREF rises 27% to 52% above its settled value for about 5 us, and it is back within 1% 11.0 us to 12.2 us after the edge began (see the limitations below). Circuits that compare against VREF should ignore it for about 15 us after the supply returns from a brown-out that stayed above about 1.5 V.

## Power-down

EN switches the reference on and off, and a chip whose reference must start by itself ties EN to VDD. With EN low, pg is pulled to VDD, so every source of the core and the output branch is off, and the amplifier's bias, the start-up and the bias of the trim pins stop with it, whatever the TRIM pins hold. A small switch pulls VREF to VSS. EN rising starts the reference through the same start-up as a power-up, so no sequencing is needed.

EN is a CMOS input referred to VDD and takes no bias from the core, which is off while EN is low. An open EN reads low. Its pull-down is a long diode-connected NMOS in series with 4 MOhm of res_high_po, which conducts only above the diode's threshold, so it costs nothing while EN is low. While EN is high it takes 0.24 uA to 0.29 uA at 2.7 V and 0.72 uA to 0.81 uA at 5.5 V from the driver of EN, which is not part of the supply current. The pin carries 0.2 pF to VSS, so a fast supply edge can't couple an open EN high.

The figures below come from `signoff sim signoff/hearef.toml power_down --corner C --out build/sim_pd_C` at tt, ss_cold and ff_hot on commit 87fe3d9. The bench turns EN off for 100 us and, later, for only 1 us, and each wake-up figure is the worse of the two and of 2.7 V and 5.5 V. The other figures are at each corner's own supply. The open EN belongs to a second reference with only 1 GOhm from EN to VSS and its TRIM pins high, whose supply ramps to 2.7 V in 1 us and steps to 5.5 V in 1 us. Its EN rose by at most 0.10 V.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply current with EN low, 80 us to 100 us after EN falls | at most 10 nA at tt, 1 uA at ff_hot | 0.62 nA | 0.50 nA | 2.0 nA |
| VREF 20 us after EN falls | at most 10 mV | 0.016 mV | 0.013 mV | 0.024 mV |
| EN rising to VREF within 1% of its final value | at most 30 us | 8.4 us | 8.4 us | 9.0 us |
| Peak VREF above its final value after EN rises | at most 5% | 0.02% | 2.9% | 0.45% |
| Supply current with EN open, after the ramp and the step | at most 10 nA at tt, 1 uA at ff_hot | 1.0 nA | 0.77 nA | 1.9 nA |

With EN high nothing else changes. At tt, power_on, line and psrr on commit 071cab1 give the VREF and supply current of commit ef4a194, before EN was added, within 1 uV and 0.2 nA, and the same PSRR within 0.002 dB.

## Noise

![Output noise density at tap8, model and transistors](plots/noise.png)

The output noise from 10 Hz to 100 kHz is 147 uV rms at tt (149.5 uV rms from the model), 1.04 uV/sqrt(Hz) at 1 kHz. Below about 10 kHz the 1/f and shot noise of the PNP array leads, and above it the amplifier's input noise, which reaches VREF ten times over. Over the band the amplifier gives 42% of the noise power, the PNP array 41%, the resistors 11% and the sources 6%. The kit models no 1/f noise in res_high_po, so the figure at low frequencies is a lower bound. Noise is read at the selected tap because the kit gives the tree's fully-on switches negative thermal noise. The recorded run of `make noise` on commit 79a1d86 gave 134 uV to 169 uV rms over the three corners.

## Model

![Model against transistors, VREF at code 0 over temperature](plots/model.png)

The error model in hearef/model.py solves the loop from block runs of the core, the sources and the amplifier, and agrees with the transistors within 0.137 mV from -40 C to 125 C. Its design and its comparison with the transistors across mismatch are in the document Error model.

## Layout

![The drawn core: PNP array, resistor array and amplifier pair](core_layout.png)

The three drawn leaves take 1403 um2 (PNP array), 3012 um2 (resistor array) and 21402 um2 (amplifier pair, sinks and mirror). The other leaves are not drawn yet.

## Known limitations

- The return from a supply dip to 1.5 V overshoots by 27% (ff_hot) to 52% (ss_cold) above the settled VREF, against the project's bound of 5%. At that supply the start-up lets go while the supply is still rising and the amplifier's tail has little headroom, and the starting state lets pg fall behind the rising supply. Seven attempts are recorded in the design note on the supply dip, and the row stays open in signoff/pending.
- The supply-step bench (3.3 V to 3.8 V in 0.5 us, and 2.7 V to 5.5 V in 10 us) was not rerun for this build, because signoff refuses a deck that never uses its vdd parameter.
- Only the core is drawn. The sources, amplifier second stage, start-up and trim tree are schematics with estimated wire loads.
- The kit's res_high_po has no 1/f noise, so the low-frequency noise is understated.
