* Hearef supply steps: 3.3 V to 3.8 V in 0.5 us and 2.7 V to 5.5 V in 10 us, up and back down

.include hearef_cells.spice

* Ramp to 3.3 V, small steps at 100 us and 200 us, 2.7 V at 300 us, large steps at 400 us and 500 us
vsupply supply 0 pwl(0 0 10u 3.3 100u 3.3 100.5u 3.8 200u 3.8 200.5u 3.3 290u 3.3 290.5u 2.7 400u 2.7 410u 5.5 500u 5.5 510u 2.7 600u 2.7)
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k
ren supply en 1k
xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
save v(vref) i(vmeter) v(xdut.xstartup.det)
tran 50n 600u
meas tran base_33 avg v(vref) from=90u to=100u
meas tran small_up_max max v(vref) from=100u to=200u
meas tran small_up_min min v(vref) from=100u to=200u
meas tran small_down_max max v(vref) from=200u to=290u
meas tran small_down_min min v(vref) from=200u to=290u
meas tran base_27 avg v(vref) from=390u to=400u
meas tran large_up_max max v(vref) from=400u to=500u
meas tran large_up_min min v(vref) from=400u to=500u
meas tran large_down_max max v(vref) from=500u to=600u
meas tran large_down_min min v(vref) from=500u to=600u
meas tran end_27 avg v(vref) from=590u to=600u
meas tran det_end avg v(xdut.xstartup.det) from=590u to=600u
let small_step_mv = max(small_up_max - base_33, small_down_max - base_33) * 1e3
let small_dip_mv = max(base_33 - small_up_min, base_33 - small_down_min) * 1e3
let large_step_mv = max(large_up_max - base_27, large_down_max - base_27) * 1e3
let large_dip_mv = max(base_27 - large_up_min, base_27 - large_down_min) * 1e3
let end_shift_mv = (end_27 - base_27) * 1e3
echo "small_step_overshoot_mv = $&small_step_mv"
echo "small_step_undershoot_mv = $&small_dip_mv"
echo "large_step_overshoot_mv = $&large_step_mv"
echo "large_step_undershoot_mv = $&large_dip_mv"
echo "end_shift_mv = $&end_shift_mv"
echo "startup_gate_end_v = $&det_end"
.endc
.end
