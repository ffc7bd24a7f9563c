* Hearef supply steps: from {vdd} to the other end of 2.7 V to 5.5 V and back in 1 us, and by 0.5 V in 0.5 us, code 0000

.include hearef_cells.spice

.param vdd=3.3
.param far={vdd > 4.1 ? 2.7 : 5.5}
.param near={vdd > 5.0 ? vdd - 0.5 : vdd + 0.5}

* Ramp to {vdd}, small step out at 60 us and back at 120 us, large step out at 180 us and back at 260 us
vsupply supply 0 pwl(0 0 10u {vdd} 60u {vdd} 60.5u {near} 120u {near} 120.5u {vdd}
+ 180u {vdd} 181u {far} 260u {far} 261u {vdd} 340u {vdd})
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Code 0000 through 1 kOhm
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k

* EN held high through 1 kOhm
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
save v(vref) v(supply) i(vmeter) v(xdut.xstartup.det)
tran 20n 340u
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(vref) v(supply)

* Each step against the level settled before it
meas tran base avg v(vref) from=50u to=60u
meas tran base_near avg v(vref) from=170u to=180u
meas tran base_far avg v(vref) from=250u to=260u
meas tran end_level avg v(vref) from=330u to=340u
meas tran det_end avg v(xdut.xstartup.det) from=330u to=340u
meas tran current_end avg i(vmeter) from=330u to=340u
meas tran small_max max v(vref) from=60u to=180u
meas tran small_min min v(vref) from=60u to=180u
meas tran large_out_max max v(vref) from=180u to=260u
meas tran large_out_min min v(vref) from=180u to=260u
meas tran large_back_max max v(vref) from=260u to=340u
meas tran large_back_min min v(vref) from=260u to=340u

let small_pct = max(small_max / base - 1, 1 - small_min / base) * 100
let large_out_pct = max(large_out_max / base - 1, 1 - large_out_min / base) * 100
let large_back_pct = max(large_back_max / base_far - 1, 1 - large_back_min / base_far) * 100
let step_error_pct = max(small_pct, max(large_out_pct, large_back_pct))
let current_ua = current_end * 1e6
let end_shift_mv = abs(end_level - base) * 1e3

* A step can leave the zero-current state behind, so the end state is checked before any figure.
if (current_ua > 10) & (end_level > 1.0) & (end_level < 1.5) & (det_end < 0.5) & (end_shift_mv < 1)
  echo "step_error_pct = $&step_error_pct"
  echo "small_step_pct = $&small_pct"
  echo "large_step_out_pct = $&large_out_pct"
  echo "large_step_back_pct = $&large_back_pct"
else
  echo "hearef did not return to its working state: current $&current_ua uA, VREF $&end_level V, $&end_shift_mv mV from before the steps"
end
.endc
.end
