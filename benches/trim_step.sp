* Hearef trim pins: code-step glitch, crossing current, pin held high and pin released

.include hearef_cells.spice

.param vdd=3.3

* Supply ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Trim pins through 1 kOhm
* Code 1000 from power-up (TRIM3 follows the supply ramp), 0111 at 60 us and 1000 again at 80 us, each edge 20 ns as from a register.
* TRIM0 then ramps up from 100 us to 300 us and back down by 500 us.
vtrim0 trim0_drive 0 pwl(0 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0 100u 0 300u {vdd} 500u 0)
vtrim1 trim1_drive 0 pwl(0 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0)
vtrim2 trim2_drive 0 pwl(0 0 60u 0 60.02u {vdd} 80u {vdd} 80.02u 0 500u 0 500.02u {vdd})
vtrim3 trim3_drive 0 pwl(0 0 10u {vdd} 60u {vdd} 60.02u 0 80u 0 80.02u {vdd})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim3 trim3_drive trim3 1k

* Released pin
* TRIM2 is driven high at 500 us and its driver is cut off at 520 us, so from then on only the
* pull-down can bring it low. The open switch leaks towards the high driver, against the pull-down.
rtrim2 trim2_drive trim2_switch 1k
strim2 trim2_switch trim2 release 0 driver
vrelease release 0 pwl(0 1 520u 1 520.02u 0)
.model driver sw vt=0.5 vh=0.1 ron=1 roff=1e15

* EN held high through 1 kOhm, fed ahead of the meter
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

.control
save v(vref) i(vmeter) i(vtrim3) v(trim2)
+ v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7)
+ v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
tran 10n 620u 0 20n

* Working state before the first step
meas tran vref_start avg v(vref) from=58u to=60u
meas tran current_start avg i(vmeter) from=58u to=60u
meas tran low_start avg v(xdut.tap0) from=58u to=60u
meas tran high_start avg v(xdut.tap15) from=58u to=60u
let current_start_ua = current_start*1e6
let span_mv = (high_start - low_start)*1e3
if (current_start_ua < 10) | (vref_start < 1.0) | (vref_start > 1.5) | (span_mv < 40) | (span_mv > 120)
  echo "error: hearef is not in its working state: current $&current_start_ua uA, VREF $&vref_start V, taps $&span_mv mV apart"
  quit 1
end

* Glitch of each code step
* VREF counts only beyond the band between its old and new settled values, signed above or below it,
* so the step itself is not a glitch. A tap counts from its own settled value after the step.
* VREF must be flat before the step and at the end of the window, and end on the tap of the new code.
let step_time = vector(2)
let step_time[0] = 60u
let step_time[1] = 80u
let window = 20u
let settle = 2u
let s = 0
while s < 2
  if s = 0
    set step = "1000_0111"
    set target = "xdut.tap15"
  else
    set step = "0111_1000"
    set target = "xdut.tap0"
  end
  let begin = step_time[s]
  let stop = begin + window
  let rest = stop - settle
  let before = begin - settle
  let quiet = begin - 10u
  let vref_old = -1
  let vref_new = -1
  let vref_top = -1
  let vref_bottom = -1
  let tap_new = -1
  let before_top = -1
  let before_bottom = -1
  let rest_top = -1
  let rest_bottom = -1
  meas tran vref_old avg v(vref) from=$&before to=$&begin
  meas tran vref_new avg v(vref) from=$&rest to=$&stop
  meas tran vref_top max v(vref) from=$&begin to=$&stop
  meas tran vref_bottom min v(vref) from=$&begin to=$&stop
  meas tran tap_new avg v($target) from=$&rest to=$&stop
  meas tran before_top max v(vref) from=$&quiet to=$&begin
  meas tran before_bottom min v(vref) from=$&quiet to=$&begin
  meas tran rest_top max v(vref) from=$&rest to=$&stop
  meas tran rest_bottom min v(vref) from=$&rest to=$&stop
  let before_uv = (before_top - before_bottom)*1e6
  let rest_uv = (rest_top - rest_bottom)*1e6
  let miss_uv = (vref_new - tap_new)*1e6
  if (before_uv > 200) | (rest_uv > 100)
    echo "error: VREF moves $&before_uv uV in the 10 us before the $step step or $&rest_uv uV in the last 2 us after it"
    quit 1
  end
  if abs(miss_uv) > 1000
    echo "error: VREF settles $&miss_uv uV from $target after the $step step"
    quit 1
  end
  let above = vref_top - max(vref_old, vref_new)
  let below = min(vref_old, vref_new) - vref_bottom
  let vref_glitch = 0
  if above > 0
    let vref_glitch = above
  end
  if (below > above) & (below > 0)
    let vref_glitch = -below
  end
  let vref_glitch_mv = vref_glitch*1e3
  let vref_change_mv = (vref_new - vref_old)*1e3
  echo "step_{$step}_vref_change_mv = $&vref_change_mv"
  echo "step_{$step}_vref_glitch_mv = $&vref_glitch_mv"

  let tap_glitch = 0
  let tap_worst = -1
  let k = 0
  while k < 16
    set tapname = "xdut.tap$&k"
    let tap_settled = -1
    let tap_top = -1
    let tap_bottom = -1
    meas tran tap_settled avg v($tapname) from=$&rest to=$&stop
    meas tran tap_top max v($tapname) from=$&begin to=$&stop
    meas tran tap_bottom min v($tapname) from=$&begin to=$&stop
    if tap_top - tap_settled > abs(tap_glitch)
      let tap_glitch = tap_top - tap_settled
      let tap_worst = k
    end
    if tap_settled - tap_bottom > abs(tap_glitch)
      let tap_glitch = tap_bottom - tap_settled
      let tap_worst = k
    end
    let k = k + 1
  end
  let tap_glitch_mv = tap_glitch*1e3
  echo "step_{$step}_tap_glitch_mv = $&tap_glitch_mv"
  echo "step_{$step}_tap_worst = $&tap_worst"
  let s = s + 1
end

* Pin held high
let pin_high = -1
meas tran pin_high avg i(vtrim3) from=95u to=100u
let pin_high_na = -pin_high*1e9
echo "pin_high_na = $&pin_high_na"

* Crossing current of the ramped pin
* The supply current just before the ramp is subtracted, so the figure is what the pin's stages draw as it crosses.
let static = -1
let peak = -1
meas tran static avg i(vmeter) from=95u to=100u
meas tran peak max i(vmeter) from=100u to=500u
let crossing_peak_ua = (peak - static)*1e6
let static_ua = static*1e6
echo "static_ua = $&static_ua"
echo "crossing_peak_ua = $&crossing_peak_ua"

* Released pin
let released = -1
meas tran released avg v(trim2) from=610u to=620u
echo "open_pin_v = $&released"
.endc
.end
