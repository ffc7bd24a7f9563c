# VREF with no load through supply transits, and waking at 2.7 V and 125 C

The datasheet gave the load on VREF as "up to" the characterisation load, so it reached down to nothing at all, and it quoted the wake-up from EN as if the three sign-off corners bounded it. Runs outside the project's benches, with nothing on VREF and with the power-down sequence at 2.7 V and 125 C on tt and ss transistors, showed both claims to be wrong. Neither case is a requirement of the specification, and no bench of the project runs either of them.

Cause, unloaded VREF: while the start-up holds the core, the trim tree's bias, which comes from tap0, is still off, and EN high keeps VREF's pull-down off. VREF floats until the tree conducts, and the n-wells of the tree's PMOS switches, tied to VDD, couple the supply's edge onto it. A fast power-up ramp or a dip of the supply then lifts VREF far more than 5% above its value. The 1 pF of the next stage holds VREF down through the same time, which is why every bench met the bound.

Cause, wake-up: the wake row is held at tt (27 C), ss_cold (-40 C) and ff_hot (125 C) only. At 125 C and 2.7 V the tt and ss transistors take longer through the same start-up than ff_hot's do, and the wake-up passes the project's 30 us.

Fix: the circuit is unchanged. The datasheet now gives the load on VREF as the characterisation load, bounds the transit peaks with that load and states the unloaded case as failing. It also states that the wake-up fails its row at 2.7 V and 125 C with tt or ss transistors, and the README's open items and the wake_margin row of signoff/pending say the same. Keeping VREF's pull-down on until the tree's bias is up would address the unloaded case, and was not tried.
