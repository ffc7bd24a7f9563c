* Hearef power-down: off current, VREF off, wake-up from EN, and an open EN through supply edges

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

* EN through 1 kOhm
* High with the ramp, low from 100 us to 200 us, then low again for 1 us at 300 us.
ven en_drive 0 pwl(0 0 10u {vdd} 100u {vdd} 100.02u 0 200u 0 200.02u {vdd} 300u {vdd} 300.02u 0 301u 0 301.02u {vdd})
ren en_drive en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

* Open EN
* A second reference whose EN has only 1 GOhm to VSS. Its supply ramps to 2.7 V in 1 us and steps to
* 5.5 V in 1 us at 100 us. Its TRIM pins are held high, the state that the pin stages see least often.
vsupply_open supply_open 0 pwl(0 0 1u 2.7 100u 2.7 101u 5.5)
rsupply_open supply_open open_sense 1
vmeter_open open_sense open_pin 0
rtrim_open0 supply_open trim_open0 1k
rtrim_open1 supply_open trim_open1 1k
rtrim_open2 supply_open trim_open2 1k
rtrim_open3 supply_open trim_open3 1k
ren_open en_open 0 1g

xopen open_pin 0 vref_open trim_open0 trim_open1 trim_open2 trim_open3 en_open hearef
xload_open vref_open supply_open 0 hearef_next_stage

.control
save v(vref) i(vmeter) i(ven) v(xdut.xstartup.det) v(vref_open) i(vmeter_open) v(en_open)
tran 50n 400u
set wr_singlescale
set wr_vecnames
wrdata power_down.txt v(vref) i(vmeter) v(vref_open) i(vmeter_open) v(en_open)

* Working state before EN falls and after each wake
meas tran vref_on avg v(vref) from=90u to=100u
meas tran current_on avg i(vmeter) from=90u to=100u
meas tran det_on avg v(xdut.xstartup.det) from=90u to=100u
meas tran en_drive_current avg i(ven) from=90u to=100u
meas tran final_long avg v(vref) from=290u to=300u
meas tran final_short avg v(vref) from=390u to=400u
meas tran current_end avg i(vmeter) from=390u to=400u
meas tran det_end avg v(xdut.xstartup.det) from=390u to=400u

* Off state
meas tran current_off avg i(vmeter) from=180u to=200u
meas tran vref_off find v(vref) at=120u

* Wake-up, from each EN edge to the last exit from the 1% band
let band_long = abs(v(vref) - final_long) / final_long
let band_short = abs(v(vref) - final_short) / final_short
meas tran settle_long when band_long=0.01 cross=last from=200u to=300u
meas tran settle_short when band_short=0.01 cross=last from=301u to=400u
meas tran peak_long max v(vref) from=200u to=300u
meas tran peak_short max v(vref) from=301u to=400u

* Open EN, after each supply edge has passed
meas tran open_after_ramp max i(vmeter_open) from=50u to=100u
meas tran open_after_step max i(vmeter_open) from=150u to=400u
meas tran open_vref_ramp max v(vref_open) from=50u to=100u
meas tran open_vref_step max v(vref_open) from=150u to=400u
meas tran open_en max v(en_open)

let current_on_ua = current_on * 1e6
let current_end_ua = current_end * 1e6
let en_pull_ua = -en_drive_current * 1e6
let off_current_na = current_off * 1e9
let vref_off_mv = abs(vref_off) * 1e3
let wake_long_us = (settle_long - 200u) * 1e6
let wake_short_us = (settle_short - 301u) * 1e6
let wake_us = max(wake_long_us, wake_short_us)
let wake_peak_pct = max(peak_long / final_long - 1, peak_short / final_short - 1) * 100
let open_current_na = max(open_after_ramp, open_after_step) * 1e9
let open_vref_mv = max(open_vref_ramp, open_vref_step) * 1e3
let open_en_v = open_en
let shift_mv = abs(final_short - vref_on) * 1e3

* A zero-current state also settles, so the working state is checked before and after the wakes.
if (current_on_ua > 10) & (vref_on > 1.0) & (vref_on < 1.5) & (det_on < 0.5) & (current_end_ua > 10) & (det_end < 0.5) & (shift_mv < 1)
  echo "off_current_na = $&off_current_na"
  echo "vref_off_mv = $&vref_off_mv"
  echo "wake_us = $&wake_us"
  echo "wake_long_us = $&wake_long_us"
  echo "wake_short_us = $&wake_short_us"
  echo "wake_peak_pct = $&wake_peak_pct"
  echo "en_pull_ua = $&en_pull_ua"
else
  echo "hearef is not in its working state around the EN pulses: current $&current_on_ua uA before and $&current_end_ua uA after, VREF $&vref_on V, $&shift_mv mV apart"
end
echo "open_current_na = $&open_current_na"
echo "open_vref_mv = $&open_vref_mv"
echo "open_en_v = $&open_en_v"
.endc
.end
