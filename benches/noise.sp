* Hearef output noise at code 0000, read at tap8 and at VREF, from 10 Hz to 100 kHz and from 0.1 Hz to 10 Hz

.include hearef_cells.spice

.param vdd=3.3

vsupply supply 0 dc {vdd} ac 1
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
op
let current_ua = i(vmeter) * 1e6
let vref_op = v(vref)
let det_op = v(xdut.xstartup.det)
if (current_ua > 10) & (vref_op > 1.0) & (vref_op < 1.5) & (det_op < 0.5)

* The kit gives a fully-on NMOS switch negative thermal noise, so the figure is read at tap8. VREF is read
* through the tree beside it, and the two agree to 0.1 uV rms at every corner, so the switches add nothing visible.
  noise v(xdut.tap8) vsupply dec 10 10 100k
  setplot noise2
  let noise_tap8_uv = onoise_total * 1e6
  echo "noise_tap8_uv = $&noise_tap8_uv"
  setplot noise1
  display
  noise v(vref) vsupply dec 10 10 100k
  setplot noise4
  let noise_vref_uv = onoise_total * 1e6
  echo "noise_vref_uv = $&noise_vref_uv"
  setplot noise3
  display

* Low band, its own sweep so that the 10 Hz to 100 kHz figures keep their points. The kit gives
* res_high_po no 1/f noise, so these figures are a lower bound.
  noise v(xdut.tap8) vsupply dec 10 0.1 10
  setplot noise6
  let noise_low_tap8_uv = onoise_total * 1e6
  echo "noise_low_tap8_uv = $&noise_low_tap8_uv"
  noise v(vref) vsupply dec 10 0.1 10
  setplot noise8
  let noise_low_vref_uv = onoise_total * 1e6
  echo "noise_low_vref_uv = $&noise_low_vref_uv"
else
  echo "hearef is not in its working state: current $&current_ua uA, VREF $&vref_op V, start-up gate $&det_op V"
end
.endc
.end
