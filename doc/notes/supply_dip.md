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

The design keeps the third attempt, with the clamp reference from its own diode and ready from a replica into a diode. In the run of `signoff run signoff/hearef.toml` at commit 79a1d86 the dip return peaks 27.0% to 52.0% above the settled VREF at tt, ss_cold and ff_hot, and the dip to 0 V recovers like a power-up.

The common cause is that the release can come at a supply where the amplifier is biased but too slow, and no cell here knows the supply voltage. The next step is a release that waits for the second stage to carry its share of the sink current, so that the hand-over starts balanced.
