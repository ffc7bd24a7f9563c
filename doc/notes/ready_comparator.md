# Temperature sweep falling back to a transient operating point

With ready made as a comparator (the tail replica pulling ready up against a 0.4 uA sink, and a weak diode-connected NMOS keeping it low with no bias), the trim bench's .dc temperature sweep failed at every point. Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point at each temperature. Node voltages came out smooth, but the supply current read -70 uA to 130 uA at some points, so the bench rejected the sweep. The line and psrr benches failed the same way at -40 C.

Cause: the keeper carried only the 0.1 uA left over by the comparator, deep in weak inversion, and this high-gain node stalled Newton. Taking the keeper out made every point converge, but then the replica went into triode with ready pulled up to its source, and VDD reached na through the replica's 400 um2 gate. psrr_1k fell from 75 dB to 63.5 dB and psrr_100k from 35 dB to 25.4 dB at ss, -40 C. A stronger keeper (W = 2 um, L = 2 um) converged but held ready below the start-up's threshold, and the DC solution stayed in the start-up state.

Fix: ready is the replica's current into a diode-connected NMOS (W = 1 um, L = 4 um), as a plain analog level. The replica stays saturated, the sweep converges by true gmin stepping at every point, and PSRR is back to 72.8 dB at 1 kHz and 33.8 dB at 100 kHz over the corners.
