# R2/R1 low once the wiring was extracted

With the resistor array extracted with wire resistance, R2/R1 at tap8 read 9.35 at tt, 9.37 at ss_cold and 9.34 at ff_hot, below the 9.45 to 9.55 window. One R2 unit shorted read 9.43, so the planted layout fault had been caught only because the extraction left wiring out.

Cause: every R1 unit was joined through one minimum via1 and a 0.4 um metal2 track, about 32.6 Ohm a unit, while R2's units were joined by short metal1 jumpers, about 17.0 Ohm. Against a unit of about 1 kOhm that put R1 1.6% high. Magic's wire resistors carry no temperature coefficient, so the simulation showed only the offset, but metal's 3.2e-3/K would have added a drift of the ratio that trim can't remove.

Fix: every unit now reaches metal2 through the same via1 array on each pad (two rows of three cuts, 0.9 um by 0.8 um). R2's arrays sit on the inner half of each pad and R1's on the outer half, so R2's jumpers and R1's runs pass over each other's pads in two metal2 bands. R1's band reaches 0.5 um into the gap between rows because R1's runs are the long ones, and R1 steps down between rows on metal3 through via2 arrays. The tap leads, which carry no current, go up on metal3. The interdigitation, the end dummies and the netlist are unchanged.

The pad contacts and via arrays are now the same on every unit, so they are in the ratio. What is left is the metal between arrays. Reduced to wires alone, the extracted leaf has 271.8 Ohm in R1 and 2463.7 Ohm in R2 at tap8, so R1 carries 12.5 Ohm (0.09%) more than its share.

| Corner | R2/R1, RC extraction | One R2 unit shorted |
|---|---|---|
| tt | 9.491 | 9.419 |
| ss_cold | 9.492 | 9.420 |
| ff_hot | 9.490 | 9.418 |

The schematic gives 9.500 at tt. The figures come from `signoff sim signoff/hearef_core.toml resistor_ratio --corner CORNER` at commit f5ff9d5, and the fault column from the same command on a copy with tests/cases/faults/layout_r2_unit_shorted.patch applied. `signoff run signoff/hearef_core.toml` at commit 3a7d0ff gave the same readings. The hearef_resistors leaf now has `parasitics = "rc"` in both signoff configurations. The 0.09% of metal in R1 leaves about a twentieth of the drift that the old wiring would have caused.

Note that the RC extraction also counts each pad's contacts (about 10 Ohm a pad), which the kit's res_high_po model already holds in its head resistance. Both strings carry the same number of pads, so the ratio is unaffected, but R1 and R2 read about 2% high and the core's current about 2% low. With `signoff sim signoff/hearef.toml power_on --corner tt`, VREF at code 0 fell from 1.23432 V to 1.23327 V, against the 1.233 V floor of vref_centre.
