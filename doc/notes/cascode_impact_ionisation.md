# Line regulation at ss, -40 C: impact ionisation in the cascodes

power_on at ss_cold read 1.2246 V at 2.7 V and 1.2147 V at 5.5 V, a 10 mV line error against the 5 mV limit, while the amplifier's input moved by only 60 uV.

Cause: the cascodes were W = 20 um, L = 2 um. The kit's 2 um to 4 um bin of pfet_g5v0d10v5 has a strong substrate current: 0.63 uA at 2.7 uA of drain current with 4.2 V across it at ss, -40 C, against 6.6 nA in the 4 um bin. The core cascodes see 0.4 V more than the output cascode, so they get more of this current, the loop takes it out of the channel current, and the output branch loses it.

Fix: cascodes at L = 4 um. A second, smaller form of the same error then showed at typical as a PSRR of 50 dB at 5.5 V, flat from 10 Hz, so pcas was moved from a VDD-referred bias to one referred to VSS (see the note on the cascode bias). The line row now reads about 0.5 mV at every corner.
