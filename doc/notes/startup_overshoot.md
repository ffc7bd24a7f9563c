# VREF overshoot at power-up

The power_on deck of the first build, rerun with its waveform kept, peaked at 2.32 V for the 10 us ramp to 3.3 V at typical and at 3.90 V for the ramp to 5.5 V at ss, -40 C, against a settled 1.23 V. The bench printed only the settled value, so its row passed.

## Cause

Four things added up, and the waveforms showed each of them.

- The second-stage sink took its bias from a copy of pg. Once the core carried current, a falling pg raised that bias, the sink pulled pg further down, and every PMOS branch ran at 2 to 6 times its current.
- While the first stage asked for more current, out1 sat about 0.2 V below VDD and the second stage was fully off. The first stage then had to slew out1 down by about 1 V through Cc, and until it got there Cc carried pg down with out1, which is the wrong way.
- The amplifier's bias, being a copy of the core, was weakest exactly when the core was starting, and its sink gates (about 3 pF) charged from half a microamp.
- The start-up let go at about a quarter of the final current whether or not the amplifier could work. At ss, -40 C the input pair's tail has headroom only above about 2.3 V, and the core starts near 1.8 V.

## Fix

- The amplifier has its own bias, a Vgs-over-R source of 1 uA kicked by startb, so no bias grows as pg falls.
- A 1/8 replica of the second stage compares itself with 0.15 uA from a small reference diode of its own, which is up as soon as the bias is. When out1 heads for VDD, the clamp holds the second stage at about 1.2 uA instead of letting it turn off, so Cc never winds up. The sink gates, which take microseconds to charge, don't delay it.
- The start-up no longer pulls pg to ground. While it is active, a quarter-size diode-connected copy of a core source is switched onto pg and the clamp compares with 0.375 uA, so the second stage carries 3 uA of the sink's 4 uA, the copy takes the rest and the core waits near its final current. At the hand-over the second stage is already nearly balanced.
- It releases when the core current is there and the amplifier is ready. Ready is the current of a replica of the tail and one input device, at the same inn, into a diode, so it rises only once the real tail has headroom.
- The detector has hysteresis (its 2 MOhm load doubles once released), because the loop's own settling otherwise handed the core back to the start-up several times at ss, -40 C.

Getting there took several rounds, each run with power_on at the three corners and 2.7 V, 3.3 V and 5.5 V. A clamp whose reference came from the slow sink bias let the hold pull out1 to VDD first, and its later pull-down dragged pg through Cc (26% at ss, -40 C, 3.3 V, extracted). A density-matched second stage in strong inversion needed too long a swing of out1 (up to 41%). Halving the bias currents to save 2 uA brought back 21% at ss, -40 C, 2.7 V.

A bias of the amplifier that tracks pg also closed the local loops described in the note on the local bias loop. With the amplifier's own bias those loops are gone.

power_on now prints the peak VREF over the whole run as peak_pct, held at most 5% by the project row startup_peak at every corner and at 2.7 V, 3.3 V and 5.5 V. In the run of `signoff run signoff/hearef.toml` at commit 79a1d86 the worst is 1.7% (ff_hot, 5.5 V).
