# DC sweeps landed on false states

The line bench first ran its supply sweep right after the power-up transient. At tt and -40 C the sweep reported VREF = 2.15 V and 73 uA at 2.7 V, with the PNPs of Q2 drawing 1.36 uA of base current and 6 nA of collector current each, which no forward-biased PNP does. The same sweep without the transient before it, and a plain .op, gave the working state (1.2288 V). A `reset` between the two was the first fix.

With the power-down circuit and the resized amplifier pair, the sweep failed again at tt and ss_cold, -40 C: VREF from 0.2 V to 2.1 V and the start-up gate at 2.7 V, with ngspice's default tolerances (the whole run of commit 2eb881c) and with reltol = 1e-6 and vntol = 1e-9 (`signoff sim ... line` on commit 358252a) alike. The trim bench's DC sweep of temperature failed the same way (`signoff sim ... trim` at tt and ss_cold on commit 358252a): Newton does not converge from the previous point at any step, and the gmin stepping that follows lands from 10 C up on VREF of 0.15 V to 2.5 V at ss_cold (1 C steps did no better). A fresh operating point at that temperature, run by hand on a copy of the failing deck, finds the working state (1.2350 V at 10 C, ss_cold); so does a 1 ms transient ramp of the supply from 2.7 V to 5.5 V, which moved VREF by 0.15 mV on a copy of the line deck.

Cause: not found beyond this. A fresh operating point of the whole reference converged by plain Newton with itl1 = 3000 and not with the default, and with gmin stepping switched off ngspice reports a singular matrix at internal nodes of the PNP model; every operating point goes through gmin stepping, about 4 s each. Fresh operating points are not always right either: in one mismatch sample at tt the point at -25 C came out with the start-up holding and VREF at 0.25 V (the whole run of commit d342c13), and in one at ss_cold the trim logic sat between the rails with VREF at 0.29 V at -40 C. A transient started from that wrong point at -25 C released in 17 us and settled at 1.23229 V, between its neighbours.

Fixes:
- The line bench no longer uses .dc. After the power-up it takes the supply down to 2.6 V and then ramps it to 5.5 V in the same transient, which can only carry the working state along. At ff_hot, where the old sweep worked, a ramp at 2.9 mV/us read 0.077 mV of VREF change at -40 C (the sweep 0.076 mV) and 0.397 mV at 125 C (the sweep 0.338 mV, so the ramp's own motion adds at most 0.06 mV), and the same -0.2376% of supply current from 2.7 V to 2.6 V at -40 C (signoff sim line --corner ff_hot, before and after the change, both before the change of pcas_out). The ramp was then made twice as fast, 5.8 mV/us, to halve the bench's run time; at tt and ff_hot it reads 0.058 mV and 0.055 mV at -40 C and 0.242 mV and 0.269 mV at 125 C (signoff sim line on the tree that followed commit 277feba).
- The trim bench solves a fresh operating point at each temperature, 5 C apart, with a .nodeset that puts the trim logic at the levels of its code and the start-up released. A point that still is not the working state is read at the end of a 150 us transient from it, and the bench reports it on its error output; every point is then checked for the working state as before, and a missing point fails the run. The model bench's transistor sweeps use the same deck. In the CI runs of commits ffe259b and 86af58c one point of the 33 trim runs was read this way (sample 14 at tt, -25 C).
