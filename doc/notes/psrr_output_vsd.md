# PSRR at 1 kHz short of its margin at ff, 125 C, 2.7 V

With the split pcas string, PSRR at 1 kHz read 55.7 dB at ff_hot and 2.7 V against 72.5 dB at 3.3 V (the whole run of commit 2eb881c, and `signoff sim signoff/hearef.toml psrr --corner ff_hot` on a copy of the tree of commit 358252a), flat from 10 Hz up, so the cause was at DC. The specification asks at least 50 dB, and the margin the project keeps is 6 dB.

Cause: found by probing the AC run. na and nb move at -107 dB and -97 dB, so the loop holds the core, but pg moves 3 mV per volt of supply relative to VDD, because the loop trims the core sources' Vsg to cancel their channel-length modulation. The output source has the same Vsg but sat 0.2 V lower in Vsd, where its output conductance differs from the core sources', so the cancellation left the output current moving with the supply. Raising pcas_out by 0.09 V made it worse (47.1 dB); lowering it helped (the same command on the copy, one run a resistor length).

Fix: the top resistor of the pcas string is 120 um rather than 200 um, so pcas_out sits 0.16 V above pcas instead of 0.2 V. PSRR at 1 kHz at ff_hot, 2.7 V is 59.3 dB (62.1 dB with 60 um, which leaves the output cascode less headroom), the output cascode keeps 0.2 V of Vds - Vdsat there (`make headroom` on the changed copy), and VREF at code 0 moves by +0.3 mV at tt (1.2350 V, signoff sim power_on --corner tt on the changed cells).
