# Loop unstable through the amplifier's own bias

The first loop bench at typical read a phase margin of -22 degrees at a 490 kHz crossover, with the plan's sizes (second-stage PMOS W = 28 um, L = 20 um, Cc = 1.8 pF, Rz = 50 kOhm).

Cause: the second-stage sink is biased from a copy of pg. Above the dominant pole Cc holds out1 to the output, so the second-stage PMOS no longer follows the bias, and the path pg, nbias, sink, output closes a positive local loop whose gain is the 4 uA copy's gm over gm2, close to one. With pg fixed by an ideal source in a scratch run the same amplifier gave 43 degrees, which located the fault.

Fix: the second-stage PMOS runs in weak inversion (W = 200 um, L = 8 um), so gm2 is several times the copy's gm, with the mirror load at the same density (W = 50 um, L = 8 um). Cc is 7.2 pF. Rz was first raised to 100 kOhm, which left a plateau of gm1 Rz near -6 dB above the crossover and only 6 dB of gain margin, so it is now about 41 kOhm. The loop bench then read 73 degrees at every corner (later 75 degrees with the weak-inversion input pair), and a gain margin of 11 dB to 13 dB, not the 16 dB first written here.

The amplifier now takes every bias from its own source (see the note on the power-up overshoot), so these local loops are gone. `signoff sim signoff/hearef.toml loop` at the three corners, at commit 79a1d86, reads a phase margin of 70.8 to 81.3 degrees, a gain margin of 14.1 dB to 20.4 dB and a crossover of 145 kHz to 248 kHz.
