* Hearef supply dips: 3.3 V to 1.5 V for 20 us and to 0 V for 5 us, each with edges of {edge}, code 0000

.include hearef_cells.spice

.param vdd=3.3 edge=10u
.param fall1=100u bottom1=20u fall2=250u bottom2=5u

* Supply through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd} {fall1} {vdd} {fall1+edge} 1.5 {fall1+edge+bottom1} 1.5 {fall1+2*edge+bottom1} {vdd}
+ {fall2} {vdd} {fall2+edge} 0 {fall2+edge+bottom2} 0 {fall2+2*edge+bottom2} {vdd})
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
save v(vref) v(supply) i(vmeter) v(xdut.xstartup.det)
tran 50n 400u
set wr_singlescale
set wr_vecnames
wrdata supply_dip.txt v(vref) v(supply)

* Start of each return edge, read from the source itself
meas tran rise1 when v(supply)=1.6 rise=2
meas tran rise2 when v(supply)=0.1 rise=2

* Settled levels before each dip and at the end
meas tran before avg v(vref) from=90u to=100u
meas tran after1 avg v(vref) from=240u to=250u
meas tran after2 avg v(vref) from=390u to=400u
meas tran current_end avg i(vmeter) from=390u to=400u
meas tran det_end avg v(xdut.xstartup.det) from=390u to=400u

* Peaks from the start of each return edge, and the last exit from the 1% band
meas tran peak1 max v(vref) from=$&rise1 to=250u
meas tran peak2 max v(vref) from=$&rise2 to=400u
let band1 = abs(v(vref) - after1) / after1
let band2 = abs(v(vref) - after2) / after2
meas tran settle1 when band1=0.01 cross=last from=$&rise1 to=250u
meas tran settle2 when band2=0.01 cross=last from=$&rise2 to=400u

let current_ua = current_end * 1e6
let shift_mv = max(abs(after1 - before), abs(after2 - before)) * 1e3
let dip_peak_pct = max(peak1 / after1 - 1, peak2 / after2 - 1) * 100
let recovery_us = max(settle1 - rise1, settle2 - rise2) * 1e6
let recovery_low_us = (settle1 - rise1) * 1e6
let recovery_zero_us = (settle2 - rise2) * 1e6

* A dip can leave the zero-current state behind, so the end state is checked before any figure.
if (current_ua > 10) & (after2 > 1.0) & (after2 < 1.5) & (det_end < 0.5) & (shift_mv < 1)
  echo "dip_peak_pct = $&dip_peak_pct"
  echo "recovery_us = $&recovery_us"
  echo "recovery_low_us = $&recovery_low_us"
  echo "recovery_zero_us = $&recovery_zero_us"
else
  echo "hearef did not return to its working state: current $&current_ua uA, VREF $&after2 V, $&shift_mv mV from before the dips"
end
.endc
.end
