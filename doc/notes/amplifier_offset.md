# Amplifier offset above its budget

The first 30-sample trim run gave an untrimmed VREF sigma of 15.7 mV, twice the budget of 7.4 mV, and the worst trimmed sample at -0.8%. A 30-sample operating-point run showed an amplifier offset (nb - na) sigma of 1.53 mV against the 0.6 mV budget, while the branch ratios (0.5%) and R2/R1 (0.58%) were close to theirs.

Cause: the input pair (W = 60 um, L = 20 um at 2 uA) ran in moderate inversion with gm = 19.5 uS, below the folding sinks' 23.6 uS and equal to the mirror's 20 uS, so the sinks and the mirror each added more offset than the pair.

First fix: the pair is W = 200 um, L = 6 um, the same 1200 um2, in weak inversion. The offset sigma is now 0.92 mV and the untrimmed VREF sigma 9.9 mV (30 samples at typical). This is still above the 0.6 mV budget. The next step is source degeneration of the folding sinks, with resistors large enough (w = 1.41 um, several hundred um long) that their own mismatch stays below 0.15 mV.

Second fix: a 1 mV shift on one gate moved the input error by 1.00 mV for the pair, 0.665 mV for a sink and 0.578 mV for the mirror, so each of the three gave about 0.5 mV and degenerating the sinks alone would have left about 0.7 mV. Each was cut:

| Device | Before | After |
|---|---|---|
| Input pair | W = 200 um, L = 6 um | W = 320 um, L = 10 um (3200 um2, W/L = 32) |
| Folding sink | W = 15 um, L = 15 um | two W = 10 um, L = 20 um in series, so its share falls as 1/L |
| Mirror load | W = 50 um, L = 8 um | W = 100 um, L = 16 um (1600 um2), at the second stage's density |

A pair of W = 480 um was tried and cut the pair bench's sigma from 0.437 mV to 0.388 mV (300 samples on the schematic), but the larger gates on na and nb brought back 22% to 35% of start-up overshoot at ss, -40 C, so it was not kept.

In the run of `signoff run signoff/hearef.toml` at commit 79a1d86 the trim bench's offset_mv has a sigma of 0.363 mV over the 30 samples, the untrimmed VREF sigma is 5.6 mV, and the trimmed TC of the 30 samples is at most 49.7 ppm/C. The pair bench of the drawn leaf (`signoff/hearef_core.toml`, extracted) gave 0.448 mV over 30 samples and 0.395 mV over 300.
