# Hearef at the crossings

The three sign-off corners (tt; ss, 2.7 V, -40 C, high R and C; ff, 5.5 V, 125 C, low R and C) don't cross process against temperature, supply and passives. `make crossings` runs the shortest bench of every block at the five crossings that the specification's ranges allow, from crossings/hearef_crossings.toml, with the drawn leaves extracted and the specification's limits. The figures below are from that run at commit d342c13 (`make crossings`, which runs `signoff run crossings/hearef_crossings.toml`; SIGNOFF PASS, 12 of 12 rows met).

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 2.7 V | -40 C | low |
| ff_hot_high_rc | ff | 2.7 V | 125 C | high |
| ss_hot | ss | 2.7 V | 125 C | typical |
| ff_cold_high_vdd | ff | 5.5 V | -40 C | low |
| ss_cold_high_vdd | ss | 5.5 V | -40 C | high |

| Row | Limit | Worst | Where | Range over the crossings |
|---|---|---|---|---|
| VREF at code 0 | 1.198 V to 1.272 V | 1.2288 V | ff_cold_high_vdd | 1.2288 V to 1.2331 V |
| Settling from a 10 us ramp | at most 50 us | 45.0 us | ff_hot_high_rc | 22.6 us to 45.0 us |
| Start-up pull-down gate after settling | at most 0.2 V | 0.012 V | ff_cold_high_vdd | |
| Peak VREF at power-up | at most 5% | 0.0001% | ss_cold_low_rc | 0% to 0.0001% |
| Peak VREF after the supply dips (from 3.3 V) | at most 5% | 2.35% | ff_cold_high_vdd | 0.35% to 2.35% |
| Line regulation, 2.7 V to 5.5 V | at most 5 mV | 0.274 mV | ss_hot | 0.062 mV to 0.274 mV |
| PSRR at 1 kHz | at least 50 dB | 59.2 dB | ss_hot | 59.2 dB to 74.3 dB |
| Phase margin | at least 50 deg | 69.0 deg | ss_hot | 69.0 deg to 77.6 deg |
| DC loop gain | at least 1000 | 34678 | ff_hot_high_rc | |
| exp(dV_EB / phiT) of the array | 7.84 to 8.36 | 8.22 | ss_hot | 8.18 to 8.22 |
| R2/R1 at tap8, resistor array extracted with its wiring resistance | 9.45 to 9.55 | 9.489 | ss_cold_low_rc | 9.489 to 9.493 |
| Pair offset with no mismatch | within 0.05 mV | 4e-8 mV | ff_hot_high_rc | |

Every block works at every crossing and every row holds. The settling from a 10 us ramp is the one that comes near its limit: 45.0 us at ff, 2.7 V, 125 C with high R and C, against 37.5 us or less at the sign-off corners, where it already misses the project's 30% margin (signoff/pending, and the design note on the supply dip, section "The clamp itself"). That crossing's waveforms were not probed further. No crossing was added as a row of its own, because none missed a row that the sign-off corners meet.

The trim pins were run with `signoff sim signoff/hearef.toml trim_step` at the three sign-off corners only, in `make records` on commit d342c13: the VREF glitch of the code steps 1000 to 0111 and back stayed within 0.28 mV at tt and ff_hot and 1.49 mV at ss_cold, and the crossing current of a slowly ramped pin within 0.96 uA. The trim search and its temperature points, the longest bench, were not run at the crossings.
