# Trim search slots too short for the ntop filter

The trim bench reads VREF at the end of each code's slot and refuses a reading that still moves more than 0.1 mV in the slot's last 2 us. Once the 10 pF filter was added on ntop, every run at tt and ss_cold, nominal and mismatch samples, stopped there in the whole run of commit 2eb881c: VREF still moved 0.127 mV (tt) and 0.227 mV (ss_cold) at the step from 0111 to 1000, the largest of the search.

Cause: the filter settles a code step through the 135 kOhm of the output string with a time constant of about 1.6 us at tt and 2.1 us at ss_cold, measured on copies of the run with and without the capacitor (without it VREF settled in about 2 us). An 8 us slot was too short. The power-up slot at code 0, 50 us, was short as well for 14 of 30 mismatch samples at ss_cold (`signoff sim signoff/hearef.toml trim --corner ss_cold` after commit 2eb881c, with the 12 us slots), whose power-up settles to 1% in up to 38 us.

Fix: 12 us slots and a 70 us power-up slot. The flat test and its 0.1 mV limit are unchanged.
