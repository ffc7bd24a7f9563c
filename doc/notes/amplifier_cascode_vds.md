# Offset rising above 4 V: unequal Vds on the folded cascodes

With the mirror load moved to strong inversion (W = 10 um, L = 20 um, to cut its share of the offset) and the second stage left in weak inversion, line at typical and 125 C read 2.7 mV and psrr_1k at 5.5 V fell to 50.8 dB. A .dc sweep of the supply showed the amplifier's input error flat at 0.137 mV up to 4 V and then rising to 0.264 mV at 5.5 V, which is the signature of impact ionisation.

Cause: out1 rests at the second stage's Vsg below VDD and mir at the mirror's. With the two at different densities out1 sat 0.29 V above mir, so the NMOS cascode under out1 had 0.29 V more Vds than its twin under mir, and their substrate currents parted as the supply rose. Lengthening the cascodes to 8 um and 12 um only cut the rise by a fifth. With the second stage density-matched to the mirror in the same deck the error stayed at 5 uV over the whole sweep, which located the fault.

Fix: the mirror is W = 100 um, L = 16 um (W/L = 6.25 at 1 uA), at the density of the weak-inversion second stage (W/L = 25 at 4 uA), so out1 rests at mir and both cascodes see the same Vds. The mirror's 1600 um2 keeps its share of the offset near 0.2 mV. A density-matched second stage in strong inversion fixed the line as well but needed a longer swing of out1 and gave 9% to 41% of start-up overshoot, so it was not kept. The cascodes are at L = 4 um, out of the kit's 2 um bin.
