# Pair leaf: a mirror slip that the offset row could not see

The drawn leaf's only row held the sigma of the input offset over 30 samples. A mirror finger with its drain left open moved every sample by the same amount, so the mean offset went from 0.12 mV to 3.43 mV (about 34 mV at VREF) while the sigma stayed under 0.5 mV. Exchanging the pair's inputs flipped every sign and passed as well, because a DC operating point balances the bench's loop whether it is negative or positive.

Fix: the pair bench now also prints the sign of the first stage's gain, from a 1 Hz small-signal run through a probe source in the loop, and two rows hold the leaf to it. The figures below come from `signoff run signoff/hearef_core.toml` at commit 3a7d0ff.

| Row | Figure | Window | Drawn leaf | Planted slip |
|---|---|---|---|---|
| pair_offset | sigma of offset_mv, 30 samples | at most 0.5 mV | 0.408 mV | |
| pair_offset_mean | mean of offset_mv, same 30 samples | -0.5 mV to 0.5 mV | -0.160 mV | -3.355 mV, one out1 finger's drain open |
| pair_gain_sign | gain_sign at tt, ss_cold and ff_hot | at least 1 | 1 | -1, inn and inp labels exchanged |

The leaf is symmetric, so its mean offset is zero within the sampling error of 30 samples (about 0.08 mV). LVS also refuses both slips, but a planted fault simulates only its row.

## Offset sizing

The sigma was 0.448 mV against 0.5 mV. The kit gives 5 V devices pure threshold mismatch (12 mV um for the PMOS, 8.2 mV um for the NMOS), so the pair, at 3200 um2 a device, gives about 0.30 mV alone and the sinks and the mirror added the rest. Their share is gm times their threshold sigma. At a fixed W/L and current gm is fixed, so that share falls as 1/L and only length helps:

| Device | Before | After |
|---|---|---|
| Input pair | W = 320 um, L = 10 um | unchanged |
| Folding sink | two W = 10 um, L = 20 um in series | three W = 15 um, L = 20 um in series (W/L still 1/4) |
| Mirror load | W = 100 um, L = 16 um | W = 125 um, L = 20 um (W/L still 6.25) |

The mirror keeps the second stage's density, so out1 still rests at mir and the folded cascodes see equal Vds. The sinks keep their ratio to the stage's bias diode. On the schematic with 300 samples (`signoff sim signoff/hearef_core.toml pair_offset --corner tt --schematic --samples 300 -j 2 --seed 7`) the sigma went from 0.440 mV to 0.378 mV. A fourth sink in series gave 0.361 mV, which was not worth a fourth row. The gate area went from 10,400 um2 to 13,200 um2. The drawn leaf grew from 21,402 um2 to 31,297 um2, because the L = 20 um mirror fingers set the width. The middle sink row needed a substrate tap under its gate bar to stay within 15 um of a tap (LU.2).

With the resized leaf (commit 3a7d0ff), `signoff sim signoff/hearef.toml loop --corner CORNER` gave a phase margin of 71.1 degrees at tt (75.3 degrees before the change, at 3.3 V), 76.4 degrees at ss_cold and 66.2 degrees at ff_hot, the lowest of 2.7 V, 3.3 V and 5.5 V in each case. The start-up peak at ss_cold stayed at 0.48%. `signoff sim signoff/hearef.toml power_on --corner tt` gave VREF at code 0 of 1.23327 V. The amplifier's change leaves that figure where it was (1.23432 V with the resistor leaf extracted capacitance only, as before), and the 1.1 mV drop comes from the resistor leaf's RC extraction (see the note on resistor wiring).
