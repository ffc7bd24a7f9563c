# DC sweeps landed on false states

The line bench first ran its supply sweep right after the power-up transient. At tt and -40 C the sweep reported VREF = 2.15 V and 73 uA at 2.7 V, with the PNPs of Q2 drawing 1.36 uA of base current and 6 nA of collector current each, which no forward-biased PNP does. The same sweep without the transient before it, and a plain .op, gave the working state (1.2288 V). A `reset` between the two was the first fix.

With the power-down circuit and the resized amplifier pair, the sweep failed again at tt and ss_cold, -40 C: VREF from 0.2 V to 2.1 V and the start-up gate at 2.7 V, with ngspice's default tolerances and with reltol = 1e-6 and vntol = 1e-9 alike. The trim bench's DC sweep of temperature failed the same way: Newton does not converge from the previous point at any step, and the gmin stepping that follows lands from 10 C up on VREF of 0.15 V to 2.5 V at ss_cold (1 C steps did no better). A fresh operating point at each temperature finds the working state (1.2350 V at 10 C, ss_cold); so does a 1 ms transient ramp of the supply from 2.7 V to 5.5 V, which moves VREF by 0.15 mV.

Cause: not found beyond this; Newton needs about 3000 iterations for a fresh operating point of the whole reference, which points at a node held only by very small conductances.

Fixes:
- The line bench no longer uses .dc. After the power-up it takes the supply down to 2.6 V and then ramps it to 5.5 V in the same transient, which can only carry the working state along. At ff_hot, where the old sweep worked, a ramp at 2.9 mV/us read 0.077 mV of VREF change at -40 C (the sweep 0.076 mV) and 0.397 mV at 125 C (the sweep 0.338 mV, so the ramp's own motion adds at most 0.06 mV), and the same -0.2376% of supply current from 2.7 V to 2.6 V at -40 C (signoff sim line --corner ff_hot, before and after the change, both before the change of pcas_out). The ramp was then made twice as fast, 5.8 mV/us, to halve the bench's run time; at tt and ff_hot it reads 0.058 mV and 0.055 mV at -40 C and 0.242 mV and 0.269 mV at 125 C (signoff sim line on the tree that followed commit 277feba).
- The trim bench solves a fresh operating point at each temperature, 5 C apart, and checks every point for the working state as before.
