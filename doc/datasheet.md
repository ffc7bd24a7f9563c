# Hearef datasheet

Hearef is a trimmed 1.235 V bandgap voltage reference for SKY130, built on g5v0d10v5 devices for a battery and USB power-management chip. It runs from 2.7 V to 5.5 V over -40 C to 125 C, draws about 26 uA, and drives the gates and the 1 pF of the regulators and supply monitors that follow it. A 4-bit code trims VREF in 3.9 mV steps. It starts by itself from a supply ramp when EN is tied to VDD, and EN low switches it off to about a nanoamp. With the characterisation load on VREF (1 pF and two NMOS pair gates), it keeps VREF from rising more than 5% above its value through supply ramps, dips and steps, and within 5% either way through steps inside the range. With no capacitance on VREF, a fast power-up ramp or a dip of the supply lifts VREF far more than 5% above its value, and that case fails (see Power-up and supply transits).

The core is a three-branch bandgap with a 1:8 pnp_05v5 array and res_high_po resistors. A two-stage Miller amplifier holds the Q1 emitter and the top of R1 at the same voltage, and cascoded PMOS sources copy the PTAT current into the output branch, where a 16-tap R2 string and a transmission-gate tree select VREF. The PNP array, the resistor array and the amplifier's input pair with its sinks and mirror are drawn, and every figure of the whole reference below is simulated with those three leaves extracted (the resistor array with its wiring resistance, the others with capacitance only) and the rest as schematics with estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 5.5 V |
| VSS | supply | ground, also the PNP collectors and the substrate |
| VREF | output | 1.235 V after trim, for high-impedance loads only (see Output) |
| TRIM3..TRIM0 | input | trim code, two's complement, TRIM3 is the sign; CMOS levels referred to VDD, each pulled to 0 when open |
| EN | input | enable, CMOS levels referred to VDD; high runs the reference, low or open switches it off; tie to VDD for a reference that starts by itself |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 2.7 V to 5.5 V |
| Temperature | -40 C to 125 C |
| Load on VREF | no DC current; 1 pF and two NMOS pair gates, as in the characterisation bench |
| TRIM pins | held at VSS or VDD in operation; an open pin reads 0 (pull-down of 0.1 uA to 0.25 uA) |
| EN | held at VSS or VDD; tied to VDD for a reference that starts by itself |
| Supply transits | characterised with ramps from 0 V in 10 us, 100 us and 1 ms, dips from 3.3 V to 2.0 V, 1.5 V, 1.0 V and 0 V with 1 us and 10 us edges, and steps between 2.7 V and 5.5 V in 1 us |

The process corners used throughout are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high resistor and capacitor values) and ff_hot (ff, 5.5 V, 125 C, low values), each with the supplies and temperatures its row names. "Typical" is the tt figure at 3.3 V and 27 C, or at the supplies or temperatures the row itself names.

## Characteristics

Unless a figure names another run, it comes from .ci/run in a clean clone of commit ffe259b, which ran `signoff run signoff/hearef.toml` (SIGNOFF OPEN: every row met but the two margin rows startup_margin and wake_margin, listed in signoff/pending; all four planted faults caught). "Transistors" means the whole reference with its three drawn leaves extracted. signoff's own table labels every figure of signoff/hearef.toml "schematic", including the model's and those with extracted leaves.

### Rows of the specification

| Row | Limit | Typical | Worst (where) | Measured on |
|---|---|---|---|---|
| VREF at code 0, typical | 1.2165 V to 1.2535 V | 1.2350 V | 1.2350 V (tt) | transistors |
| VREF at code 0, every corner, 2.7 V and 5.5 V | 1.198 V to 1.272 V | 1.2349 V (2.7 V) | 1.2309 V (ss_cold, 2.7 V) | transistors |
| Line regulation, 2.7 V to 5.5 V, -40 C and 125 C | at most 5 mV | 0.058 mV (-40 C) | 0.269 mV (ff_hot, 125 C) | transistors |
| Temperature coefficient after trim, -40 C to 125 C | at most 70 ppm/C | 27.1 ppm/C | 27.8 ppm/C (ff_hot) | transistors |
| PSRR at 1 kHz | at least 50 dB | 75.1 dB | 59.3 dB (ff_hot, 2.7 V) | transistors |
| Loop phase margin, loaded by the next stage | at least 50 deg | 71.8 deg | 66.9 deg (ff_hot, 2.7 V) | transistors |
| Settling to 1% from the start of a 10 us ramp (2.7 V and 5.5 V) | at most 50 us | 34.8 us (2.7 V) | 37.7 us (ss_cold, 2.7 V) | transistors |
| Trimmed VREF at 27 C, 30 mismatch samples | 1.22265 V to 1.24735 V | 1.2348 V (mean) | 1.2331 V to 1.2369 V | transistors |
| Supply current, 3.3 V, 27 C | at most 40 uA | 26.4 uA | 26.4 uA (tt) | transistors |
| Model against transistors, VREF over temperature | at most 1 mV | 0.142 mV | 0.142 mV (tt) | model and transistors |
| Untrimmed VREF sigma at 27 C, reported | none | 5.7 mV | 5.7 mV (30 samples) | transistors |
| Temperature coefficient after trim across mismatch (stretch) | at most 90 ppm/C | 29.9 ppm/C (mean) | 49.5 ppm/C (sample 2 of 30) | model |
| PSRR at 100 kHz (stretch) | at least 30 dB | 38.0 dB | 34.2 dB (ff_hot, 2.7 V) | transistors |

### Project rows

These rows hold the cases found in the design review, the supply transits, the power-down mode and the margins the project keeps.

| Row | Limit | Typical | Worst (where) | Measured on |
|---|---|---|---|---|
| Code 0 within 2 mV of 1.235 V | 1.233 V to 1.237 V | 1.2350 V | 1.2350 V (tt) | transistors |
| Start-up pull-down gate after settling | at most 0.2 V | 0.002 V (2.7 V) | 0.014 V (ff_hot, 5.5 V) | transistors |
| DC loop gain with its sign | at least 1000 | 51646 | 20424 (ff_hot, 5.5 V) | transistors |
| Peak VREF at power-up from a 10 us ramp, above its settled value | at most 5% | 0% | 0.015% (ff_hot, 5.5 V) | transistors |
| Peak VREF over 100 us ramps to 2.7 V and 5.5 V | at most 5% | 0.12% (5.5 V) | 0.124% (ff_hot, 5.5 V) | transistors |
| Peak VREF over a 1 ms ramp to 2.7 V | at most 5% | 0.006% | 0.048% (ss_cold) | transistors |
| Peak VREF after dips from 3.3 V to 2.0 V, 1.5 V, 1.0 V and 0 V | at most 5% | 2.33% (1 us edges) | 2.97% (ss_cold, 1 us edges) | transistors |
| VREF error through supply steps, either way | at most 5% | 2.89% | 3.31% (ff_hot) | transistors |
| Supply current change from 2.7 V to 2.6 V, -40 C and 125 C | within 1% | -0.25% (-40 C) | -0.26% (ss_cold, -40 C) | transistors |
| Supply current at typical, with 30% margin | at most 28 uA | 26.4 uA | 26.4 uA (tt) | transistors |
| Supply current at every corner, 2.7 V and 5.5 V | at most 40 uA | 27.8 uA (5.5 V) | 31.8 uA (ff_hot, 5.5 V) | transistors |
| Settling with 30% margin | at most 35 us | 34.8 us (2.7 V) | 37.7 us (ss_cold, 2.7 V), not met | transistors |
| PSRR at 1 kHz with 6 dB of margin | at least 56 dB | 75.1 dB | 59.3 dB (ff_hot, 2.7 V) | transistors |
| Smallest step between successive codes | at least 3.4 mV | 3.917 mV | 3.897 mV (ss_cold) | transistors |
| Largest step between successive codes | at most 4.4 mV | 3.923 mV | 3.926 mV (ff_hot) | transistors |
| Amplifier input error sigma, 30 samples | at most 0.5 mV | 0.370 mV | 0.370 mV | transistors |
| Trimmed TC of each of 30 samples | at most 70 ppm/C | 29.2 ppm/C (mean) | 55.3 ppm/C (sample 9) | transistors |
| Model's own VREF at code 0, 27 C | 1.2165 V to 1.2535 V | 1.2350 V | 1.2350 V (tt) | model |
| Model against transistors, R1-branch PMOS 2% wider in both | at most 1 mV | 0.140 mV | 0.140 mV (tt) | model and transistors |
| Model against transistors, output PMOS 2% wider in both | at most 1 mV | 0.142 mV | 0.142 mV (tt) | model and transistors |
| Model against transistors, +3 mV on the output PMOS in both | at most 1 mV | 0.142 mV | 0.142 mV (tt) | model and transistors |
| Supply current with EN low, typical | at most 10 nA | 0.60 nA | 0.60 nA (tt) | transistors |
| Supply current with EN low, 125 C, 5.5 V | at most 1 uA | | 2.1 nA (ff_hot) | transistors |
| VREF 20 us after EN falls | at most 10 mV | 0.013 mV | 0.023 mV (ff_hot) | transistors |
| EN rising to VREF within 1% | at most 30 us | 26.6 us (2.7 V) | 28.8 us (ff_hot, 2.7 V) | transistors |
| Waking with 30% margin | at most 21 us | 26.6 us (2.7 V) | 28.8 us (ff_hot, 2.7 V), not met | transistors |
| Peak VREF after EN rises | at most 5% | 0.0001% | 0.0001% (ss_cold, 5.5 V) | transistors |
| Supply current with EN open through a ramp and a step, typical | at most 10 nA | 2.0 nA | 2.0 nA (tt) | transistors |
| The same, 125 C | at most 1 uA | | 2.4 nA (ff_hot) | transistors |

### Drawn leaves

From `signoff run signoff/hearef_core.toml` on the tree of commit d342c13 (SIGNOFF PASS).

| Leaf | Row | Limit | Figure over the corners | Area |
|---|---|---|---|---|
| hearef_pnp | exp(dV_EB / phiT) of Q1 against the eight Q2 at equal currents | 7.84 to 8.36 | 8.200 to 8.217 | 1403 um2 |
| hearef_resistors | R2/R1 at tap8, extracted with its wiring resistance | 9.45 to 9.55 | 9.490 to 9.492 | 3012 um2 |
| hearef_amp_pair | input offset sigma, 30 samples | at most 0.5 mV | 0.408 mV | 31297 um2 |
| hearef_amp_pair | input offset mean, the same 30 samples | -0.5 mV to 0.5 mV | -0.160 mV | |
| hearef_amp_pair | sign of the gain from inp - inn to out1 - mir | 1 | 1 | |

Magic's and the kit's KLayout DRC report no errors and netgen LVS matches all three leaves. The planted layout faults (one R2 unit shorted, a lost Q2, a missing mirror unit) are caught by these rows.

## Curves

Every plot draws the limit of its row, and doc/plots/run.txt names the run and the files each plot was drawn from.

![VREF over temperature after trim at the three corners](plots/tc.png)

The trim search picks the code nearest 1.235 V at 27 C, and the box of each curve gives its temperature coefficient. The curvature of V_EB is not corrected, so every curve is a parabola with its top near 50 C.

![VREF over supply at each corner and temperature end](plots/line.png)

![PSRR over frequency](plots/psrr.png)

![Loop gain and phase](plots/loop.png)

The loop is broken between the amplifier's output and pg, with the next stage as load.

![Trimmed VREF and trimmed TC over 30 mismatch samples](plots/samples.png)

The transistor histogram is the trim bench's, and the model's is drawn over it. The two sets have different mismatch draws and are compared as distributions.

## Supply current

The supply current at 3.3 V and 27 C is 26.4 uA. Over the corners and supplies it runs from 22.9 uA (ss, -40 C, 2.7 V) to 31.8 uA (ff, 125 C, 5.5 V). The first two columns come from the line bench at the two temperature ends, the last two from power_on, both in the same CI run.

| Corner | 2.7 V, -40 C | 2.7 V, 125 C | 2.7 V, corner's temperature | 5.5 V, corner's temperature |
|---|---|---|---|---|
| tt | 25.1 uA | 26.5 uA | 26.1 uA (27 C) | 27.8 uA (27 C) |
| ss | 22.9 uA | 24.0 uA | 22.9 uA (-40 C) | 24.8 uA (-40 C) |
| ff | 28.5 uA | 30.2 uA | 30.2 uA (125 C) | 31.8 uA (125 C) |

From 2.7 V down to 2.6 V the supply current falls by at most 0.26% (ss, -40 C), so every bias still has its headroom at the bottom of the range. The lowest Vds - Vdsat of any device of the amplifier, sources and start-up at 2.7 V is 250 mV at tt, 202 mV at ss_cold and 165 mV at ff_hot (`make headroom`, recorded on commit d342c13).

## Output

VREF comes from the selected tap through the transmission-gate tree, so it has a source resistance and tolerates no DC load. In the recorded `make records` run on commit d342c13 (bench output, 10 nA into and out of VREF at code 0):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output resistance at VREF | 146 kOhm | 171 kOhm | 130 kOhm |
| Of it, the selected path of the tree | 8.0 kOhm | 19.3 kOhm | 5.1 kOhm |
| VREF against tap8 with no test current | 0.03 uV | 0.01 uV | -0.51 uV |
| Leakage at VREF that this offset implies | 0.004 nA | 0.0003 nA | 0.10 nA (125 C) |

Most of the output resistance is the R2 string itself, seen from its tap. A load current of 27 nA moves VREF by one trim step (3.9 mV) at tt and 23 nA at ss_cold; a leakage of 1 nA at 125 C moves it by 0.13 mV. The reference's own leakage into VREF at 125 C is 0.1 nA, 0.5 uV of VREF. Loads that draw current need a buffer.

## Trim

The code c runs from -8 to 7 and selects tap c + 8 of the R2 string. VREF moves by about 3.9 mV a code (3.897 mV to 3.926 mV between successive codes at every corner in the whole run), so VREF(c) is close to VREF(0) + 3.9 mV x c, and the range is about -31 mV to +27 mV about code 0.

| TRIM3..TRIM0 | Code | Tap | VREF change from code 0 |
|---|---|---|---|
| 1000 | -8 | tap0 | -31.2 mV |
| 1100 | -4 | tap4 | -15.6 mV |
| 1111 | -1 | tap7 | -3.9 mV |
| 0000 | 0 | tap8 | 0 |
| 0001 | 1 | tap9 | +3.9 mV |
| 0100 | 4 | tap12 | +15.6 mV |
| 0111 | 7 | tap15 | +27.3 mV |

The code may change while the reference runs. In the recorded `make records` run on commit d342c13, the code step from 1000 to 0111 (tap0 to tap15) and back moved VREF at most 0.28 mV beyond its two settled values at tt and ff_hot and 1.49 mV at ss_cold (from 0111 to 1000), the tree alone selected every tap within 0.51 uV and settled within 4.7 us, a pin ramped slowly drew at most 0.96 uA while it crossed its threshold, and a pin held high took 100 nA to 247 nA of pull-down. A code step settles through the 10 pF filter on ntop with a time constant of about 1.6 us at tt and 2.1 us at ss_cold, so allow 12 us before reading VREF after a step.

## Power-up and supply transits

![Power-on at the typical corner](plots/power_on.png)

Every bench of this section loads VREF with the next stage of the characterisation bench (1 pF of MIM and the gates of two NMOS pairs), and the peaks below hold only with that load. During the start-up's hold the trim tree's bias from tap0 is still off and EN keeps VREF's pull-down off, so VREF floats, and the n-wells of the tree's PMOS switches couple the supply's edge onto it until the tree conducts. The load's capacitance holds VREF down through that time. With no capacitance on VREF, a fast power-up ramp or a dip of the supply lifts VREF far more than 5% above its value, and that case fails the bound. Loads lighter than the characterisation load were not run by the project's benches.

From a 10 us ramp VREF settles within 1% in 25.0 us to 37.7 us (ss_cold, 2.7 V), and its peak stays within 0.015% of the settled value at every corner at 2.7 V, 3.3 V and 5.5 V. The start-up holds the sources at a preset current until the core carries current and the amplifier reports headroom, then lets go with hysteresis, so a zero-current state can't persist. At the crossing of ff, 2.7 V, 125 C and high R and C the settling reaches 45.0 us (doc/crossings.md).

While the start-up holds the core, the amplifier's clamp runs in a limit cycle of about 2 MHz, and the supply current swings with it: its peak over the power-up is 34 uA to 42 uA at 2.7 V and 3.3 V, and 77 uA to 109 uA at 5.5 V (tt, 5.5 V highest, about 18 us after the ramp starts), with a mean of 16 uA to 24 uA over the first 40 us (power_on in the same CI run, read from its waveforms). It ends at the release, and the settled rows hold afterwards; a supply that feeds Hearef should allow for these peaks for about 25 us after it rises.

The rows below are from the ramp, supply_dip and supply_step benches at every corner in the same CI run. Each dip run holds the four dips in turn, so its peak is the worst of the four.

| Transit | Peak above the settled VREF, worst corner | Settling or recovery |
|---|---|---|
| Ramp 0 V to 2.7 V in 100 us | 0.066% (ff_hot) | within 1% 84 us to 102 us after the ramp starts |
| Ramp 0 V to 5.5 V in 100 us | 0.124% (ff_hot) | within 1% 54 us to 65 us after the ramp starts |
| Ramp 0 V to 2.7 V in 1 ms | 0.048% (ss_cold) | within 1% 754 us to 823 us after the ramp starts |
| Dips from 3.3 V to 2.0 V, 1.5 V, 1.0 V and 0 V for 20 us, 10 us edges | 2.31% (ss_cold) | within 1% 24 us to 27 us after the return begins |
| The same dips with 1 us edges | 2.97% (ss_cold) | within 1% 20 us to 22 us after the return begins |
| Steps 2.7 V to 5.5 V and back in 1 us | 3.31% either way (ff_hot) | |
| Steps of 0.5 V from 3.3 V in 0.5 us | 0.68% (ff_hot) | |

![Supply dips from 3.3 V](plots/supply_dip.png)

![Slow supply ramps](plots/ramp.png)

A dip to 0 V recovers like a power-up. Circuits that compare against VREF should ignore it for about 25 us after the supply returns from a brown-out below 2.7 V, and for the settling time after a power-up.

## Power-down

EN switches the reference on and off, and a chip whose reference must start by itself ties EN to VDD. With EN low, pg is pulled to VDD, so every source of the core and the output branch is off, and the amplifier's bias, the start-up and the bias of the trim pins stop with it, whatever the TRIM pins hold. A small switch pulls VREF to VSS. EN rising starts the reference through the same start-up as a power-up, so no sequencing is needed.

EN is a CMOS input referred to VDD and takes no bias from the core, which is off while EN is low. An open EN reads low. Its pull-down is a long diode-connected NMOS in series with 4 MOhm of res_high_po, which conducts only above the diode's threshold, so it costs nothing while EN is low. While EN is high it takes 0.24 uA to 0.29 uA at 2.7 V and 0.72 uA to 0.81 uA at 5.5 V from the driver of EN, which is not part of the supply current. The pin carries 0.2 pF to VSS, so a fast supply edge can't couple an open EN high.

The figures below come from the power_down bench in the same CI run and hold at the corners that the table names: tt at 27 C, ss_cold at -40 C and ff_hot at 125 C, each at 2.7 V and 5.5 V. At 2.7 V and 125 C with tt or ss transistors the same wake-up takes longer than 30 us, so it fails the project's wake row there. The bench turns EN off for 100 us and, later, for only 1 us, and each wake-up figure is the worse of the two. The open EN belongs to a second reference with only 1 GOhm from EN to VSS and its TRIM pins high, whose supply ramps to 2.7 V in 1 us and steps to 5.5 V in 1 us. Its EN rose by at most 0.10 V.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply current with EN low, 80 us to 100 us after EN falls, at the corner's supply (3.3 V, 2.7 V, 5.5 V) | at most 10 nA at tt, 1 uA at ff_hot | 0.60 nA | 0.49 nA | 2.1 nA |
| The same at the other supply end | | 0.53 nA (2.7 V), 0.98 nA (5.5 V) | 0.94 nA (5.5 V) | 1.4 nA (2.7 V) |
| VREF 20 us after EN falls, at the corner's supply | at most 10 mV | 0.013 mV | 0.006 mV | 0.023 mV |
| EN rising to VREF within 1% of its final value, 2.7 V and 5.5 V | at most 30 us | 26.6 us, 22.6 us | 27.2 us, 23.5 us | 28.8 us, 23.8 us |
| Peak VREF above its final value after EN rises | at most 5% | 0.0001% | 0.0001% | 0.0001% |
| Supply current with EN open, after the ramp and the step, at the corner's supply | at most 10 nA at tt, 1 uA at ff_hot | 2.0 nA | 5.9 nA | 2.4 nA |

The wake-up takes longer than the 21 us that would leave 30% of its limit as margin (see the limitations below).

## Noise

![Output noise density at tap8, model and transistors](plots/noise.png)

In the recorded `make records` run on commit d342c13 (bench noise, .noise of the whole reference at code 0), the output noise from 10 Hz to 100 kHz is 140 uV rms at tt (125 uV at ss_cold, 168 uV at ff_hot), and from 0.1 Hz to 10 Hz it is 64.7 uV rms at tt (62.0 uV to 65.5 uV over the corners), read at tap8 and at VREF alike. In the model bench of the CI run at tt, the model gives 154.9 uV rms from 10 Hz to 100 kHz against 140.5 uV from the transistors, 1.04 uV/sqrt(Hz) at 1 kHz, with the amplifier's input noise 45% of the power, the PNP array 39%, the resistors 11% and the sources 5%. The kit models no 1/f noise in res_high_po, so the figure at low frequencies is a lower bound. Noise is read at the selected tap because the kit gives the tree's fully-on switches negative thermal noise.

## Model

![Model against transistors, VREF at code 0 over temperature](plots/model.png)

The error model in hearef/model.py solves the loop from block runs of the core, the sources and the amplifier, and agrees with the transistors within 0.142 mV from -40 C to 125 C in the CI run. Its design and its comparison with the transistors across mismatch are in the document Error model.

## Layout

![The drawn core: PNP array, resistor array and amplifier pair](core_layout.png)

The three drawn leaves take 1403 um2 (PNP array), 3012 um2 (resistor array) and 31297 um2 (amplifier pair, sinks and mirror). The other leaves are not drawn yet.

## Known limitations

- Settling from a 10 us power-up ramp takes up to 37.7 us (ss_cold, 2.7 V), within the specification's 50 us but not 30% inside it, and 45.0 us at one crossing (ff, 2.7 V, 125 C, high R and C). Waking from EN takes up to 28.8 us at the three sign-off corners (ff_hot, 2.7 V) against the 30 us of the project's row, and at 2.7 V and 125 C it fails that row at tt and at ss. The start-up's hold ends only once pg has slewed down to the preset, and the 10 pF filter on ntop and the trim tree's drivers add about 10 us. Three attempts are recorded in the design note on the supply dip, and both margins are open in signoff/pending.
- During the power-up the clamp's limit cycle draws supply current peaks up to 109 uA (tt, 5.5 V) for about 20 us.
- The supply current at ff, 125 C, 5.5 V is 31.8 uA, 20% under 40 uA; the specification holds it at the typical corner, where it is 26.4 uA.
- PSRR at 100 kHz, a stretch row, is 34.2 dB at ff_hot, 2.7 V, 4.2 dB over its 30 dB.
- A code step from 0111 to 1000 while running moves VREF 1.5 mV beyond its settled values at ss_cold.
- The trimmed TC of the worst of 30 mismatch samples is 55.3 ppm/C, and the amplifier's input error sigma 0.370 mV, both met but with less than 30% margin.
- Only the core is drawn. The sources, amplifier second stage, start-up and trim tree are schematics with estimated wire loads.
- The kit's res_high_po has no 1/f noise, so the low-frequency noise is understated.
