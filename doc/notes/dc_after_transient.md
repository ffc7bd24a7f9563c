# A .dc sweep straight after a transient found a false state

The line bench first ran its supply sweep right after the power-up transient. At tt and -40 C the sweep reported VREF = 2.15 V and 73 uA at 2.7 V, with the PNPs of Q2 drawing 1.36 uA of base current and 6 nA of collector current each, which no forward-biased PNP does. The same sweep without the transient before it, and a plain .op, give the working state (1.2288 V).

Cause: ngspice 45 carries some state from the transient into the following .dc. We did not find which.

Fix: the line bench issues `reset` between the transient and the sweep, and still compares the sweep's first point with the settled transient (within 0.5 mV) before it prints a figure.
