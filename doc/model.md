# Error model

The error model predicts Hearef's VREF over temperature from separate runs of its blocks, without ever simulating the whole reference for its own figures. It lives in hearef/model.py and is run by the model bench of signoff/hearef.toml (hearef/model_bench.py), which characterises the blocks at the corner and mismatch sample that signoff gives it, through signoff's own header and netlist, so the drawn leaves are the extracted ones.

## Equations

The amplifier holds na - nb at its input error Vos, so the current I of the Q1 branch solves

    k_B I R1(T) = V_EB1(I, T) - V_EB2(k_B I, T) - Vos(T)

where V_EB2 is the voltage of the whole Q2 group of eight at its total current (V_EB2 of one unit at k_B I / 8). The output branch carries k_out I through the tap's share of R2 into Q3:

    VREF(T, code) = V_EB3(k_out I, T) + k_out I R_tap(code)(T)

Curvature comes in through V_EB(I, T) of each device, the offset through Vos, which reaches VREF with a gain of about -(R2/R1 + 1/ln 8) (-10.0), and ratio errors through k_B, k_out and the resistor tables. The model then runs its own trim search at 27 C (the code nearest 1.235 V) and takes the box TC from -40 C to 125 C at that code, with the same functions as the trim bench.

## Block runs

| Block run | Circuit | What the model reads |
|---|---|---|
| core | hearef_core with three forced, equal branch currents from 1.5 uA to 8.5 uA (ten runs), swept -40 C to 125 C | V_EB1, V_EB2 and V_EB3 at the emitters; R1 from V(nb) - V(nq2); R from each tap to Q3's emitter |
| sources | hearef_sources into hearef_core, pg swept 0.9 V to 2.0 V below VDD, swept over temperature | branch currents, so k_B = I_B/I_A and k_out = I_OUT/I_A as functions of I_A, and pg(I_A) |
| amplifier | hearef_amp with its inputs at the core's common mode, pg held at the model's own operating point by a bench servo, hearef_sources and hearef_core as the load, at pg and 30 mV either side | Vos(T, pg) = V(inn) - V(inp), which is na - nb |

The PNP and resistor arrays are run together in hearef_core so that every resistor sits at its real potential above the substrate. V_EB is fitted with a cubic in ln I at each temperature, the resistances with a quadratic in I, and k_B, k_out and pg are interpolated in ln I_A. The amplifier needs the loop's operating point, so the model is first solved with Vos = 0, the amplifier is run at that point, and the model is solved again with its Vos. The servo sets V(inp) - V(inn) = pg_target - V(pg), so pg sits off its target by exactly the input error, about a millivolt at most, and Vos is read at the pg where the amplifier actually is. The amplifier's DC gain is so high that its input error moves by less than the solver's resolution across the three pg settings, so the finite gain is inside Vos and no separate gain is read. An input error above 20 mV means the amplifier has left its linear range, and the bench stops.

The model's vos_mv and the trim bench's offset_mv both print na - nb, so a positive figure means that na sits above nb and VREF is lowered.

The temperature grid is the trim bench's, -40 C to 125 C in 5 C steps, and the model's value at 27 C is read between 25 C and 30 C. Every block deck and the whole reference's DC sweep run with reltol 1e-6 and vntol 1e-9, because ngspice's default tolerances leave microvolt steps in a temperature sweep (see below). The bench checks every table for its columns, its temperatures and finite numbers, and a block deck that fails or a table that is missing stops the bench with a message.

## Agreement with the transistors

At the nominal typical point the bench also sweeps the whole reference at code 0 over the same temperatures (the trim bench's DC sweep) and compares it with the model at each point. The whole reference is never fed back into the model. The comparison is repeated with three deterministic changes written into a copy of hearef_sources for both the block decks and the whole reference.

Figures of `signoff sim signoff/hearef.toml model --corner tt --samples 0 -j 1 --out build/sim_model_tt` on commit a070c0f:

| Case | Largest difference, -40 C to 125 C | VREF shift at 27 C, model | VREF shift at 27 C, transistors | Model's trimmed TC |
|---|---|---|---|---|
| as drawn | 0.140 mV | | | 25.5 ppm/C |
| R1-branch PMOS (xmpb) 2% wider | 0.138 mV | -15.730 mV | -15.729 mV | 24.3 ppm/C |
| output PMOS (xmpo) 2% wider | 0.140 mV | +10.823 mV | +10.823 mV | 23.9 ppm/C |
| +3 mV of threshold on the output PMOS | 0.139 mV | -7.610 mV | -7.610 mV | 39.1 ppm/C |

The model reads 9.4 uV to 12.3 uV below the transistors from -40 C to 75 C. Above that the difference turns and rises smoothly to 0.140 mV at 125 C, where the model reads high. It is the same in all four cases, so it is not a ratio error. We have not isolated it, but junction leakage at 125 C in the trim tree and at the amplifier's inputs, for which the model has no path, is the likeliest cause. The three shifts agree within 1 uV, which is what finding 4 of the design review asked for: the R1-branch PMOS moves VREF by -15.7 mV, and the model carries it because R1 takes k_B I. The threshold step on the output PMOS raises the model's trimmed TC from 25.5 ppm/C to 39.1 ppm/C, 13.7 ppm/C more, about half of the 30 ppm/C that the design review estimated. A step of +0.0115 in Q1's XTI (the kit draws XTI with IS), applied to V_EB1 in the model alone as -phiT 0.0115 ln(T / 303 K), gives 21.7 ppm/C, 3.8 ppm/C below the drawn case.

### Tolerance steps

With ngspice's default tolerances, the difference curve had steps of about 20 uV at -5 C and 75 C and a smaller one at 25 C (the same command on commit ef4a194, largest difference 0.137 mV). They came from the core block deck. In its temperature sweep, V(nb) and V(nq2) at the forced currents of 2 uA, 5 uA and 6 uA jumped by 12 uV to 25 uV at those temperatures, where the number of Newton iterations between points changed, and the fitted R1 and V_EB2 carried the jumps into the model. With reltol 1e-6 and vntol 1e-9 in the block decks and in the whole reference's sweep, no core table jumps by more than the 1 uV third difference of V_EB's own curvature. The model then moved by 3 uV to 34 uV, while the transistors' sweep moved by less than 0.01 uV, which is why the largest difference grew from 0.137 mV to 0.140 mV. The same command at ss_cold and ff_hot on commit a070c0f gives smooth curves too, with largest differences of 0.158 mV and 0.112 mV and every named change within 0.158 mV. The whole reference's temperature points are now each a fresh operating point rather than a .dc sweep (design note on DC sweeps that landed on false states), and the pcas_out tap moved; in the model bench of .ci/run on commit ffe259b the largest difference at tt is 0.142 mV, and 0.140 mV to 0.142 mV under the three named changes.

## Across mismatch

The kit draws each device's mismatch once per instance in netlist order, so the same seed gives the block decks and the whole reference different samples. A sample of the model can't be compared with the same sample of the trim bench, so the two are compared as distributions of 30 samples at tt, 3.3 V. The figures below are from the command logs of the `make datasheet` run of commit 12fb72c, made before the tolerances above were set, and have not been rerun since.

| Figure over 30 samples | Model | Trim bench (transistors) |
|---|---|---|
| Trimmed TC, mean | 32.3 ppm/C | 30.0 ppm/C |
| Trimmed TC, sigma | 8.6 ppm/C | 7.8 ppm/C |
| Trimmed TC, worst | 49.2 ppm/C | 49.7 ppm/C |
| Untrimmed VREF, sigma | 7.2 mV | 5.6 mV |
| Amplifier input error, sigma | 0.47 mV | 0.36 mV |
| Trim code, range | -4 to 3 | -4 to 3 |

The trimmed TC agrees within 10% in sigma and 1% in the worst sample. The untrimmed sigma and the input error read about 30% higher in the model. A sigma from 30 samples is uncertain by about 13%, so the ratio of two such sigmas lies within about two of its standard deviations, and we take the two sets as the same distribution. A longer run of both would settle it. The stretch row tc_trimmed_mismatch (at most 90 ppm/C) is held by the model's samples.

For each sample the bench also solves the model with the amplifier's offset removed and with the three branches made equal. Over the 30 samples the worst trimmed TC falls from 49.2 ppm/C to 41.0 ppm/C without the offset and to 43.7 ppm/C with equal branches, so the offset and the branch ratios share the spread, and neither alone sets the worst sample. The branch-ratio sigma the model reads, 0.65% for k_B and 0.66% for k_out, is larger than the 0.36% that the sizing of the sources aimed at.

## Noise

Each block is run alone at the model's operating point at the corner's own temperature (27 C at tt, -40 C at ss_cold and 125 C at ff_hot): the core with forced currents (the shot and 1/f noise of each PNP and the thermal noise of R1 and of R2 at tap8), the sources into fixed voltages with pg held (the current noise of each branch) and the amplifier under the servo (its input-referred noise). The model turns each source into noise at tap8 by its own low-frequency gain, found by a small step of that source in the model's equations at the same temperature, and adds the powers as uncorrelated. The whole reference's .noise at tap8 is run beside it.

From 10 Hz to 100 kHz at tt, in the run of commit 12fb72c (the model run of commit a070c0f above gives the same shares and totals):

| Block | Share of the noise power at tap8 |
|---|---|
| amplifier (input noise, gain 10.0) | 42.1% |
| PNP array (Q1, the Q2 group and Q3) | 41.2% |
| resistors (R1 and R2, thermal) | 11.1% |
| sources (three branches) | 5.7% |

The model gives 149.5 uV rms against 147.3 uV rms from the whole reference, and 1.04 uV/sqrt(Hz) at 1 kHz. The two densities agree within 0.1% up to 10 kHz and part above it, to 7% at 100 kHz, where the loop gain falls and the model's low-frequency gains no longer hold. Up to about 10 kHz the PNPs' 1/f and shot noise leads, and above it the amplifier's input noise, ten times over, so the amplifier and the PNP array are the main contributors in nearly equal parts.

At the other corners the blocks, the operating point and the gains are all at the corner's temperature. The model runs of commit a070c0f give 136.5 uV rms against 134.5 uV rms from the whole reference at ss_cold (-40 C), with the PNP array at 49.8% and the amplifier at 32.8% of the power, and 171.5 uV rms against 168.7 uV rms at ff_hot (125 C), with the amplifier at 55.2% and the PNP array at 29.6%.

The kit's res_high_po has thermal noise only. Real high-resistance poly also has 1/f noise, which this figure leaves out, so the resistors' share and the total below about 1 kHz are lower bounds. The start-up and the trim tree are not counted: the start-up touches pg and pcas only through gates, and the tree carries no current at DC (the output is read at the tap because the kit gives its switches negative thermal noise). The pcas bias, which is common to the three cascodes, is counted in each branch as if it were independent.

## Planted fault

The model reads its blocks from the same netlist as the whole reference, so a slip in a block moves the model and the transistors together and the agreement row can't catch it. The project row model_vref therefore holds the model's own VREF at code 0 and 27 C to the vref_typical window (1.2165 V to 1.2535 V). The planted fault fault_model_circuit types the output source of hearef_sources 22 um wide instead of 20 um, and in the fault run of the same `make datasheet` run the model reads 1.2883 V.
