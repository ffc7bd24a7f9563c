* Hearef power-on: 10 us supply ramp, code 0000, VREF, settling and supply current

.include hearef_cells.spice

.param vdd=3.3

* Supply ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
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
save v(vref) i(vmeter) v(xdut.pg) v(xdut.xstartup.det) v(xdut.na) v(xdut.nb)
tran 50n 150u
set wr_singlescale
set wr_vecnames
wrdata power_on.txt v(vref) i(vmeter)
meas tran vref_final avg v(vref) from=140u to=150u
meas tran supply_current avg i(vmeter) from=140u to=150u
meas tran det_final avg v(xdut.xstartup.det) from=140u to=150u
let input_difference = v(xdut.nb) - v(xdut.na)
meas tran input_error avg input_difference from=140u to=150u
let band = abs(v(vref) - vref_final) / vref_final
meas tran settle when band=0.01 cross=last
meas tran vref_max max v(vref)

* A zero-current state also settles, so the operating point is checked first.
let current_ua = supply_current * 1e6
let settle_us = settle * 1e6
let det_v = det_final
let input_error_mv = input_error * 1e3
let peak_pct = (vref_max / vref_final - 1) * 100
if (current_ua > 10) & (vref_final > 1.0) & (vref_final < 1.5) & (det_v < 0.5)
  echo "vref_v = $&vref_final"
  echo "settle_us = $&settle_us"
  echo "current_ua = $&current_ua"
  echo "peak_pct = $&peak_pct"
else
  echo "hearef is not in its working state: current $&current_ua uA, VREF $&vref_final V"
end
echo "startup_gate_v = $&det_v"
echo "input_error_mv = $&input_error_mv"
.endc
.end
