# Amplifier offset above its budget

The first 30-sample trim run gave an untrimmed VREF sigma of 15.7 mV, twice the budget of 7.4 mV, and the worst trimmed sample at -0.8%. A 30-sample operating-point run showed an amplifier offset (nb - na) sigma of 1.53 mV against the 0.6 mV budget, while the branch ratios (0.5%) and R2/R1 (0.58%) were close to theirs.

Cause: the input pair (W = 60 um, L = 20 um at 2 uA) ran in moderate inversion with gm = 19.5 uS, below the folding sinks' 23.6 uS and equal to the mirror's 20 uS, so the sinks and the mirror each added more offset than the pair.

Fix so far: the pair is W = 200 um, L = 6 um, the same 1200 um2, in weak inversion. The offset sigma is now 0.92 mV and the untrimmed VREF sigma 9.9 mV (30 samples at typical). This is still above the 0.6 mV budget. The next step is source degeneration of the folding sinks, with resistors large enough (w = 1.41 um, several hundred um long) that their own mismatch stays below 0.15 mV.
