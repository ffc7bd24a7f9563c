* Hearef loop: return ratio broken between the amplifier output and pg (Tian's double injection)

.include hearef_cells.spice

.param vdd=3.3 vprobe=1 iprobe=0

vsupply supply 0 {vdd}
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k
ren supply en_pin 1k

* The amplifier drives pgo; pg and every device gated by it stay on the far side of the probe.
xcore na nb ntop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 hearef_core
xsources vdd_pin 0 pg pcas na nb ntop hearef_sources
xamp vdd_pin 0 na nb pgo startb ready enable enable_b hearef_amp
xstartup vdd_pin 0 pg pcas startb ready en_pin enable enable_b hearef_startup
xtrim vdd_pin 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim0 trim1 trim2 trim3 vref enable_b hearef_trim
xload vref supply 0 hearef_next_stage

* Probe
vprobe pg pgo dc 0 ac {vprobe}
iprobe 0 pg dc 0 ac {iprobe}

.control
op
let current_ua = i(vmeter) * 1e6
let vref_op = v(vref)
let det_op = v(xstartup.det)

* A zero-current state also solves the operating point, so it is checked first.
if (current_ua > 10) & (vref_op > 1.0) & (vref_op < 1.5) & (det_op < 0.5)
  ac dec 40 1 1g
  let v1 = v(pg)
  let i1 = i(vprobe)
  alterparam vprobe=0
  alterparam iprobe=1
  reset
  ac dec 40 1 1g
  let v2 = v(pg)
  let i2 = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  set wr_singlescale
  set wr_vecnames
  wrdata loop.txt loop_db loop_deg
  let loop_real = real(loop)
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_first find loop_deg when loop_db=0 fall=1
  meas ac phase_last find loop_deg when loop_db=0 fall=last
  meas ac gain_at_180 find loop_db when loop_deg=-180 fall=1
  meas ac dc_loop_gain find loop_real at=1
  let pm_first = 180 + phase_first
  let pm_last = 180 + phase_last
  let pm_deg = min(pm_first, pm_last)
  let gain_margin_db = -gain_at_180
  echo "pm_deg = $&pm_deg"
  echo "gain_margin_db = $&gain_margin_db"
else
  echo "hearef is not in its working state: current $&current_ua uA, VREF $&vref_op V, start-up gate $&det_op V"
end
.endc
.end
