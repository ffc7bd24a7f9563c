* Hearef supply dips: from {vdd} to 2.0 V, 1.5 V, 1.0 V and 0 V, each held 20 us, with edges of {edge}, code 0000

.include hearef_cells.spice

.param vdd=3.3 edge=10u hold=20u
.param dip1=60u dip2=170u dip3=280u dip4=390u

* Supply through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd}
+ {dip1} {vdd} {dip1+edge} 2.0 {dip1+edge+hold} 2.0 {dip1+2*edge+hold} {vdd}
+ {dip2} {vdd} {dip2+edge} 1.5 {dip2+edge+hold} 1.5 {dip2+2*edge+hold} {vdd}
+ {dip3} {vdd} {dip3+edge} 1.0 {dip3+edge+hold} 1.0 {dip3+2*edge+hold} {vdd}
+ {dip4} {vdd} {dip4+edge} 0 {dip4+edge+hold} 0 {dip4+2*edge+hold} {vdd})
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Code 0000 through 1 kOhm
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k

* The edge, read back by the control section
vedge edge_value 0 {edge}

* EN held high through 1 kOhm
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
save v(vref) v(supply) i(vmeter) v(xdut.xstartup.det) v(edge_value)
tran 50n 500u
set wr_singlescale
set wr_vecnames
wrdata supply_dip.txt v(vref) v(supply)

* Settled level before the first dip, and at the end
meas tran before avg v(vref) from=50u to=60u
meas tran after avg v(vref) from=490u to=500u
meas tran current_end avg i(vmeter) from=490u to=500u
meas tran det_end avg v(xdut.xstartup.det) from=490u to=500u

* Each dip from the start of its return edge to the start of the next one, against the level settled before it
let edge = v(edge_value)[0]
let peak_pct = 0
let recovery_us = 0
let k = 0
while k < 4
  let window_start = 60u + k * 110u + edge + 20u
  let window_end = 60u + (k + 1) * 110u - 10u
  let level_end = window_end + 10u
  meas tran level avg v(vref) from=$&window_end to=$&level_end
  meas tran peak max v(vref) from=$&window_start to=$&window_end

  * Last time outside the 1% band in the window, or the window's start if VREF never left it
  let band = abs(v(vref) - level) / level
  let outside = time * (band gt 0.01) * (time ge window_start) * (time le window_end)
  let settle = max(vecmax(outside), window_start)
  let peak_pct = max(peak_pct, (peak / level - 1) * 100)
  let recovery_us = max(recovery_us, (settle - window_start) * 1e6)
  echo "dip $&k: peak $&peak V, settled $&level V, return edge from $&window_start s, within 1% from $&settle s"
  let k = k + 1
end

let current_ua = current_end * 1e6
let shift_mv = abs(after - before) * 1e3
let dip_peak_pct = peak_pct

* A dip can leave the zero-current state behind, so the end state is checked before any figure.
if (current_ua > 10) & (after > 1.0) & (after < 1.5) & (det_end < 0.5) & (shift_mv < 1)
  echo "dip_peak_pct = $&dip_peak_pct"
  echo "recovery_us = $&recovery_us"
else
  echo "hearef did not return to its working state: current $&current_ua uA, VREF $&after V, $&shift_mv mV from before the dips"
end
.endc
.end
