* Hearef line regulation: power-up at 2.7 V, then VREF over a supply sweep from 2.7 V to 5.5 V, and the supply current at 2.6 V

.include hearef_cells.spice

* Supply through 1 Ohm, ramped for the transient and swept for .dc
vsupply supply 0 dc 2.7 pwl(0 0 10u 2.7)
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

* ngspice's default tolerances let the sweep accept points up to 0.9 V off the working state at tt, -40 C
* (a slow transient ramp over the same range moves VREF 0.15 mV), so the deck tightens them.
.options reltol=1e-6 vntol=1e-9

.control
save v(vref) i(vmeter) v(xdut.xstartup.det)
tran 50n 100u
meas tran vref_settled avg v(vref) from=90u to=100u
set settled = $&vref_settled

* Every point of the sweep must be the working state that the ramp reached.
* The reset is needed because a .dc run straight after the transient lands on a false solution in ngspice 45.
reset
dc vsupply 2.6 5.5 0.05
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vref)
let current_ua = i(vmeter) * 1e6
meas dc current_min min current_ua
meas dc det_max max v(xdut.xstartup.det)
meas dc vref_max max v(vref) from=2.7 to=5.5
meas dc vref_min min v(vref) from=2.7 to=5.5
meas dc vref_low find v(vref) at=2.7

* Every current of the amplifier is a copy of one bias and VREF rests on their ratios, so a starved bias
* below 2.7 V shows in the supply current and not in VREF.
meas dc current_floor find current_ua at=2.7
meas dc current_below find current_ua at=2.6
let start_offset_mv = abs(vref_low - $settled) * 1e3
let vref_change_mv = (vref_max - vref_min) * 1e3
let current_change_pct = (current_below / current_floor - 1) * 100
if (current_min > 10) & (det_max < 0.5) & (vref_min > 1.0) & (vref_max < 1.5) & (start_offset_mv < 0.5)
  echo "vref_change_mv = $&vref_change_mv"
  echo "current_change_pct = $&current_change_pct"
else
  echo "hearef left its working state in the sweep: current $&current_min uA, start-up gate $&det_max V, VREF $&vref_min to $&vref_max V, $&start_offset_mv mV from the powered-up state"
end
.endc
.end
