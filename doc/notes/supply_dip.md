# VREF overshoot through supply dips and slow ramps

The first release overshot whenever the supply passed slowly through about 1.8 V to 2.5 V: dips to 1.5 V came back 27% to 52% above the settled VREF, a dip to 2.0 V with 1 us edges 14%, and a 100 us power-up ramp at ss, -40 C reached 25.9%. Three separate causes were found in the waveforms, and each has its own fix.

## Causes

**The clamp could not hold the second stage below about 2.2 V.** The clamp pulled out1 down through a PMOS follower, which stops a threshold above the clamp node. Below about 2.2 V the second stage then carried nothing, its sink pulled pg to within 0.13 V of VSS, and the preset diode, switched onto pg by a transmission gate that barely conducts mid-supply, could not hold it. The core current then simply followed the supply as it came back.

**The loop wound pg up while the core had no headroom.** At ff, 125 C the start-up stays released at 1.5 V, because the core still carries half its current and the amplifier's replica reports ready. The core is short of headroom there, so the loop keeps asking for more current and lets pg fall behind the rising supply. Once the core has headroom again (about 2.2 V) the core runs at up to 1.35 times its current until the first stage has slewed pg back.

**The core's main devices left saturation near 2 V.** With pcas near 0.55 V the main sources sit in triode at 2.0 V, so the loop settles there with about 65 mV more Vsg than at 3.3 V. As the supply returns the same Vsg gives more current, and VREF followed it up by 7% (10 us edges) to 14% (1 us edges) at typical.

## Fixes

- The clamp pulls out1 down through an inverter and an NMOS, so the second stage can be turned on from about 1 V of supply.
- The clamp's replica compares with about 80% of the second stage's current rather than 30%. The stage then never falls far below 80% of its sink, so the loop moves pg towards more core current only with the last 20% or so of the sink current. In steady state the stage carries its whole sink current and the clamp is idle, so the loop's gain and phase margin are unchanged.
- The preset diode is switched at its source by a PMOS with VSS on its gate, and is half the size of a core source.
- The core cascodes sit on a tap of the pcas string near 0.3 V, so their main devices stay saturated down to about 2 V. The output cascode, whose drain is at ntop, takes the top of the string near 0.5 V, and the output source is 0.55% wider to make up for the 0.2 V less Vsd that this leaves it.
- A 10 pF MIM capacitor on ntop, against the 135 kOhm of the output string, filters what is left of a 1 us edge. It sits outside the loop.

## Attempts

The first seven attempts of the first release are summarised from its version of this note. Each was run with supply_dip (3.3 V to 1.5 V and to 0 V, 10 us edges) at tt, ss_cold and ff_hot.

| Change | Worst dip return |
|---|---|
| Preset of W = 20 um, ready at half the replica's current | 42.6% |
| Ready at 0.4 of the replica's current | 41.0% |
| Clamp at 3/4 of the sink while starting, preset at 1/4 size (kept then) | 49.9% to 52.0% |
| Clamp disabled while starting | 91.5% |
| Clamp enabled only while ready | 64.9% |
| Release held while VDD rises faster than about 0.06 V/us | 82.5% |
| As above, with the slew node held near VSS | 84.0% |

The attempts of this release were run on copies of the cells with a deck that dips from 3.3 V to 1.5 V with 10 us edges, at the three corners, using the signoff header and leaves of a `signoff sim` run.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| Design of commit ef4a194 | 37.0% | 52.0% | 27.0% |
| NMOS pull-down on out1, preset switched at its source | 6.5% | 5.4% | 20.1% |
| As above, ready 0.3 V later (600 kOhm in the replica's tail) | 7.4% | 6.8% | 20.3% |
| As above, ready as a comparator at 80% of the replica's current | 10.7% | 20.5% | 23.1% |
| NMOS pull-down and clamp at 90% of the sink | 0.4% | 0.5% | 4.2% |
| Clamp at 70% of the sink, preset 3/8 size | 0.5% | 0.4% | 11.3% |
| Clamp at 80% of the sink, preset half size (kept) | 0.4% | 0.6% | 2.2% |

A later ready made things worse, so the start-up's hand-over was not the problem. The clamp level was. At 90% the start state left the core nearly off at ss_cold, which risks a lock, so 80% was kept.

The dip to 2.0 V was then found by the new supply_dip bench (four dips, 1 us and 10 us edges): 7.2% and 14.2% at typical. Lowering pcas cut it to 1.6% and 5.6% at typical, but a single low pcas put the output cascode in triode at ff, 125 C, 2.7 V (-22 mV of Vds - Vdsat), and a single pcas of 0.4 V left 5.0% and 7.6% at ff_hot. Hence the split string. Its first version put the output cascode 0.45 V above the core cascodes, and VREF at code 0 fell 4.4 mV at typical, because the output source then sees 0.45 V less Vsd than the core sources. With the tap 0.2 V apart and the output source 0.55% wider, code 0 is back at the centre. A 10 pF filter at VREF brought the 1 us case under 2.5% at every corner, and supply_step from 6.2% to 3.1% at ff_hot, but it lengthened the power-up to 36 us at typical, 2.7 V, because VREF then charges through the trim tree while the tree's starved drivers are still settling. On ntop the filter does the same job without the tree in series.

## The clamp itself

The clamp drives one NMOS on out1 from an inverter on the replica's node. In the runs with the resized pair leaf (a larger mirror on out1), that loop, with two high-impedance nodes besides out1, runs in a limit cycle of about 2 MHz against the start-up's hold while the start-up holds the core, at typical and ss_cold at 2.7 V. It ends at the release, and the settled rows are not affected, but the power-up at 2.7 V settles in 35 us to 38 us, where runs with the earlier pair leaf settled in 17 us to 24 us. Two attempts to calm it were run on copies of the cells and not kept:

- A capacitor on the inverter's output (0.2 pF and 0.5 pF) made the clamp too slow to catch a power-up, with peaks of 9.9% to 49%.
- A clamp that mirrors the replica's shortfall onto out1 through diodes, 200 times over, started in 32 us to 35 us and kept every dip under 5%, but at ss_cold and 5.5 V the reference stayed in the start state (VREF 0.95 V), and with 400 times over it did so at ss_cold, 3.3 V.

A third attempt, run with signoff sim power_on and power_down on a copy of the tree of commit 358252a with the changed pcas string, added a pull-down of pg while the start-up holds: an NMOS with det on its gate in series with a resistor to VSS, so that pg falls to the preset faster than the 20% of the sink current that the clamp leaves it, against the 7 pF Miller capacitor. It was not kept:

| Pull-down | power_on settling at 2.7 V, tt / ss_cold / ff_hot | wake at 2.7 V, tt / ss_cold / ff_hot | wake peak, ss_cold 5.5 V |
|---|---|---|---|
| none (kept; whole run of commit d342c13) | 34.8 / 37.7 / 33.7 us | 26.6 / 27.2 / 28.8 us | 0.0001% |
| 2 MOhm | 32.9 / 35.5 / 32.2 us | not run | not run |
| 1 MOhm | 32.0 / 34.2 / 32.0 us | 22.5 / 21.9 / 25.2 us | 15.4% |

The resistor's current grows with the supply, to about 4 uA at 5.5 V against a sink of about 4 uA, which is the likely cause of the wake peak there; that waveform was not probed. In probes of the power-up at tt and ss_cold, 2.7 V, what is left after the hold is not in the clamp: about 6 us for the 10 pF filter on ntop to charge through the output branch and settle against the 135 kOhm string (a time constant of 1.4 us to 2.1 us), and up to 4 us for the trim tree, whose drivers take their bias from tap0 and start only once ntop is near its value. Settling within 35 us and waking within 21 us, 30% inside their limits, are therefore left open with these figures.

## Result

The figures are in the README and the datasheet, from the runs they name. ramp_peak, ramp_peak_slow, dip_peak and step_error are project rows at every corner.
