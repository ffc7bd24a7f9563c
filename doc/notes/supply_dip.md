# VREF overshoot on return from a supply dip

The supply_dip bench takes the supply from 3.3 V to 1.5 V for 20 us and to 0 V for 5 us, each with 10 us edges. The dip to 0 V recovers like a power-up. The return from 1.5 V peaks 27% to 43% above the settled value, at every corner, and the project row dip_peak (at most 5%) is not met. It is listed in signoff/pending.

## What the waveform shows

At 1.5 V the core and the amplifier's bias are still partly alive, so the start-up holds the core at its preset current. On the way back up, the replica of the tail reports ready at about 1.9 V at typical and the start-up lets go while the supply is still rising at 0.18 V/us. The first stage, whose tail has under 0.3 V of headroom there, cannot turn the second stage on quickly enough. pg falls behind the supply, Vsg reaches 1.8 V and the core current reaches 39 uA. VREF follows it to about 1.6 V before the loop catches up.

At power-up the same sequence happens near 2.9 V, because the sink bias and the core come up later, and the peak stays under 1%.

## Attempts

Each was run with supply_dip at tt, ss_cold and ff_hot, 3.3 V, on the schematic.

| Change | Worst peak of the dip return | Worst power-up peak |
|---|---|---|
| Preset of W = 20 um, ready at half the replica's current | 42.6% | 0.9% |
| Ready at 0.4 of the replica's 0.5 uA | 41.0% | 0.8% |
| Clamp compares with 0.375 uA while starting, so the second stage carries 3/4 of the sink at the hand-over, preset at 1/4 size | 49.9% | 0.04% |
| Clamp disabled while starting | 91.5% | 182% |
| Clamp enabled only while ready | 64.9% | 0.8% |
| Release held while VDD rises faster than about 0.06 V/us, from a 2 pF MIM into a diode (0a21865) | 82.5% | not run |
| As above, with the slew node held near VSS by a 0.04 uA sink on ready (ba47daa) | 84.0% | not run |

The last two rows were run with `signoff sim signoff/hearef.toml supply_dip --corner C --out DIR` at the commits named in the table (the first at tt and ss_cold only). Their worst figure is the return from 0 V, which recovers like a power-up, so power_on was not run on them.

## Holding the release while the supply rises

A 2 pF MIM from VDD feeds a diode-connected NMOS, whose double-size copy pulls down a node that a 1/20 copy of a core source holds up. The start-up cannot release while that node is low. The row figures were:

| Commit | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2ada500 (no slew hold) | 37.0% | 52.0% | 27.0% |
| 0a21865 | 68.7% | 82.5% | not run |
| ba47daa | 70.6% | 84.0% | 27.8% |

On the return from 1.5 V the hold never acted. The falling edge drives the slew node to about -0.5 V, and at 1.5 V nothing brings it back (ready sits at 0.66 V there, so the sink on ready is off). The rising edge spends the first 1.2 V of supply recharging the node, and the core is released at 1.9 V as before. On the return from 0 V the hold did act and kept the start-up until the end of the ramp, and VREF reached 2.08 V at tt and 2.26 V at ss_cold.

To see whether a working slew detector would help, we forced the start-up to hold on the return from 1.5 V. A copy of the supply_dip run folder of 2ada500 was given a conductance of 0.1 mS from det to VDD, active from 121 us to a chosen time, and run with `ngspice -b run.sp`. This is a probe only and is not in any cell.

| Start-up held until | VDD there | Peak at tt |
|---|---|---|
| Released by its own detector (baseline) | 1.9 V | 37.0% |
| 133.5 us | 2.4 V | 34.7% |
| 136.7 us | 2.9 V | 47.9% |
| 141 us, after the ramp | 3.3 V | 75.1% (89.2% at ss_cold) |

The starting state does not hold the core while the supply rises. At 1.5 V out1 is within 0.4 V of VDD, so the second stage is nearly off and the preset diode carries what the sink draws. On the ramp, pg falls further behind VDD (Vsg reaches 1.78 V at the end of the ramp) and the core current grows while the start-up still holds. Holding the release longer therefore only makes the peak larger. The same probe with an ideal 10 pF or 30 pF from VDD to pg gave 32.4% and 27.3% at tt, and the 30 pF case raised the return from 0 V to 8.4%, so a feed-forward capacitor on pg is not the fix either.

## What the design keeps

The design keeps the third attempt, with the clamp reference from its own diode and ready from a replica into a diode. The slew hold was taken out again (6328967), because it left the return from 1.5 V unchanged and spoilt the return from 0 V. In the run of `signoff run signoff/hearef.toml` at commit 79a1d86, and again in the `make datasheet` run of commit 12fb72c, the dip return peaks 27.0% to 52.0% above the settled VREF at tt, ss_cold and ff_hot, and the dip to 0 V recovers like a power-up.

The attempts show that the hand-over is not the only weak point. Neither state can keep the core current while the supply climbs from 1.5 V at 0.18 V/us, because in both the second stage is starved and the sink on pg wins. An early release is bad because the first stage has no headroom, and a late release is worse because the starting state lets pg lag. The next step is a starting state that regulates, for example a preset whose current is set against the second stage's sink rather than by what the clamp leaves over, so that pg follows VDD while the start-up holds. Only then is a release gated by the supply slew worth trying again.

With every row of the specification built, the row was analysed for out_of_reach. It is not out of reach: the probes above point at a starting state that regulates on a rising supply, which has not been tried. The row stays in signoff/pending with its figure, 52.0% at ss_cold in the design as kept (41.0% in the best attempt).
