* Hearef slow power-up: supply ramp of {ramp} to {vdd}, code 0000, peak VREF and settling from the start of the ramp

.include hearef_cells.spice

.param vdd=3.3 ramp=100u

* Supply ramp through 1 Ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Code 0000 through 1 kOhm
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k

* The ramp time, read back by the control section
vramp ramp_value 0 {ramp}

* EN held high through 1 kOhm
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
op
let ramp_time = v(ramp_value)
let stop_time = ramp_time + 60u
let settled_time = ramp_time + 50u

* The time step follows the ramp, so a 1 ms ramp takes about as many points as a 100 us one.
let step_time = ramp_time / 2000
set ramp = "$&ramp_time"
set stop = "$&stop_time"
set settled_from = "$&settled_time"
set step = "$&step_time"
save v(vref) v(supply) i(vmeter) v(xdut.xstartup.det)
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vref) v(supply)

meas tran vref_final avg v(vref) from=$settled_from to=$stop
meas tran supply_current avg i(vmeter) from=$settled_from to=$stop
meas tran det_final avg v(xdut.xstartup.det) from=$settled_from to=$stop
meas tran vref_max max v(vref)
let band = abs(v(vref) - vref_final) / vref_final
meas tran settle when band=0.01 cross=last

let current_ua = supply_current * 1e6
let ramp_peak_pct = (vref_max / vref_final - 1) * 100
let ramp_settle_us = settle * 1e6
if (current_ua > 10) & (vref_final > 1.0) & (vref_final < 1.5) & (det_final < 0.5)
  echo "ramp_peak_pct = $&ramp_peak_pct"
  echo "ramp_settle_us = $&ramp_settle_us"
else
  echo "hearef is not in its working state after the ramp: current $&current_ua uA, VREF $&vref_final V"
end
.endc
.end
