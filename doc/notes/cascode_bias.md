# Cascode bias referred to VSS, and its start-up latch

With pcas tracking VDD, every cascode takes the whole supply change, and the impact-ionisation current that differs between the core and output cascodes grows with VDD (PSRR 50 dB at 5.5 V, typical). pcas now comes from a quarter-size branch into 550 kOhm of res_high_po, about 0.55 V above VSS and rising with temperature as the cascode Vsg falls. The supply change then lands on the matched main devices.

The first version fed the 750 kOhm resistor from a bare PMOS copy of pg. At power-up the start-up holds pg low, that copy then carried 150 uA, pcas rose to 3.1 V, every cascode cut off, the sense copy read nothing and the start-up never released (power_on at typical: 152 uA, VREF 0.48 V). The bias branch now has its own diode-connected cascode at the same density, so pcas can't rise above VDD minus a threshold and the core cascodes stay on.

The resistor was then cut from 750 kOhm to 550 kOhm because psrr at ff_hot and 2.7 V read 49.7 dB with only 44 mV of saturation margin on the main devices. At 550 kOhm the main devices at ff, 125 C and the output cascode at ss, -40 C both keep about 0.3 V.
