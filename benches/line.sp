* Hearef line regulation: power-up at 2.7 V, the supply current at 2.6 V, then VREF over a slow supply ramp to 5.5 V

.include hearef_cells.spice

* Supply through 1 Ohm: power-up to 2.7 V, down to 2.6 V, then a slow ramp to 5.5 V at 5.8 mV/us
* (2.7 V is reached at 217.2 us)
vsupply supply 0 pwl(0 0 10u 2.7 100u 2.7 150u 2.6 200u 2.6 700u 5.5)
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Code 0000 through 1 kOhm
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k

* EN held high through 1 kOhm, fed ahead of the meter
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
save v(vref) i(vmeter) v(xdut.xstartup.det) v(vdd_pin)
tran 50n 700u
meas tran vref_settled avg v(vref) from=90u to=100u
meas tran current_floor_a avg i(vmeter) from=90u to=100u
meas tran current_below_a avg i(vmeter) from=190u to=200u

* A .dc sweep solves each point afresh, and at -40 C ngspice 45 lands on states far from the powered-up one
* (VREF 0.2 V to 2.1 V), with default or tight tolerances alike, so the supply is swept slowly in the transient,
* which can only carry the working state along.
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vdd_pin) v(vref)
let current_ua = i(vmeter) * 1e6
meas tran current_min min current_ua from=90u to=700u
meas tran det_max max v(xdut.xstartup.det) from=90u to=700u
meas tran vref_max max v(vref) from=217.2u to=700u
meas tran vref_min min v(vref) from=217.2u to=700u

* Every current of the amplifier is a copy of one bias and VREF rests on their ratios, so a starved bias
* below 2.7 V shows in the supply current and not in VREF.
let current_floor = current_floor_a * 1e6
let current_below = current_below_a * 1e6
let vref_change_mv = (vref_max - vref_min) * 1e3
let current_change_pct = (current_below / current_floor - 1) * 100
if (current_min > 10) & (det_max < 0.5) & (vref_min > 1.0) & (vref_max < 1.5)
  echo "vref_change_mv = $&vref_change_mv"
  echo "current_change_pct = $&current_change_pct"
else
  echo "hearef left its working state in the sweep: current $&current_min uA, start-up gate $&det_max V, VREF $&vref_min to $&vref_max V"
end
.endc
.end
