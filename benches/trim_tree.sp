* Hearef trim tree: selected tap error and settling time at every code

* Corner for a run by hand
* Another corner takes another section and vdd, plus a .temp line (ngspice runs at 27 C without one).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3

.include ../cells/hearef_trim.spice
.include next_stage.spice

* Code slots
.param first=20u slot=10u edge=20n
.options reltol=1e-5

* Supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* Tap string
* 4 uA puts tap0 near 1.20 V and tap15 near 1.30 V, 6.65 mV apart.
istring 0 tap15 4u
xseg15 tap15 tap14 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg14 tap14 tap13 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg13 tap13 tap12 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg12 tap12 tap11 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg11 tap11 tap10 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg10 tap10 tap9 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg9 tap9 tap8 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg8 tap8 tap7 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg7 tap7 tap6 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg6 tap6 tap5 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg5 tap5 tap4 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg4 tap4 tap3 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg3 tap3 tap2 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg2 tap2 tap1 0 sky130_fd_pr__res_high_po w=1.41 l=6
xseg1 tap1 tap0 0 sky130_fd_pr__res_high_po w=1.41 l=6
xfoot1 tap0 foot1 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot2 foot1 foot2 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot3 foot2 foot3 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot4 foot3 foot4 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot5 foot4 foot5 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot6 foot5 foot6 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot7 foot6 foot7 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot8 foot7 foot8 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot9 foot8 foot9 0 sky130_fd_pr__res_high_po w=1.41 l=129
xfoot10 foot9 0 0 sky130_fd_pr__res_high_po w=1.41 l=129

* Trim pins
* The pins hold 0000 through the ramp, then count 0001 to 1111 and wrap to 0000, one code a slot.
vtrim0 trim0_drive 0 pulse(0 {vdd} {first} {edge} {edge} {slot-edge} {2*slot})
vtrim1 trim1_drive 0 pulse(0 {vdd} {first+slot} {edge} {edge} {2*slot-edge} {4*slot})
vtrim2 trim2_drive 0 pulse(0 {vdd} {first+3*slot} {edge} {edge} {4*slot-edge} {8*slot})
vtrim3 trim3_drive 0 pulse(0 {vdd} {first+7*slot} {edge} {edge} {8*slot-edge} {16*slot})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdut vdd 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ trim0 trim1 trim2 trim3 vref 0 hearef_trim
xnext vref vdd 0 hearef_next_stage

.control
tran 5n 180u 0 20n

* Slot timing, as in the parameters above
let first = 20u
let slot = 10u
let read = slot - 50n
let band = 100u

* Operating point at every slot end
let i = 0
let bad = 0
while i < 16
  let stop = first + i*slot + read
  let source_end = -1
  let supply_end = -1
  let low_end = -1
  let high_end = -1
  meas tran source_end find v(supply) at=$&stop
  meas tran supply_end find v(vdd) at=$&stop
  meas tran low_end find v(tap0) at=$&stop
  meas tran high_end find v(tap15) at=$&stop
  if source_end < 2.5 | supply_end < 0.99*source_end
    let bad = 1
  end
  if low_end < 0.9 | low_end > 1.5
    let bad = 1
  end
  if high_end - low_end < 40m | high_end - low_end > 200m
    let bad = 1
  end
  let i = i + 1
end
if bad > 0
  echo "error: supply or tap string off at a slot end, so no figure is printed"
  quit 1
end

* Tap error and settling per code
let worst_error_uv = 0
let worst_settle_us = 0
let i = 0
while i < 16
  let word = i + 1 - 16*floor((i + 1)/16)
  let tap = word + 8 - 16*floor((word + 8)/16)
  let b0 = word - 2*floor(word/2)
  let b1 = floor(word/2) - 2*floor(word/4)
  let b2 = floor(word/4) - 2*floor(word/8)
  let b3 = floor(word/8)
  set bits = "$&b3$&b2$&b1$&b0"
  set tapname = "tap$&tap"
  let start = first + i*slot
  let stop = start + read
  let offset = v(vref) - v($tapname)
  let offset_end = -1
  let vref_end = -1
  meas tran offset_end find offset at=$&stop
  meas tran vref_end find v(vref) at=$&stop
  let distance = abs(v(vref) - vref_end)
  let settled_at = -1
  meas tran settled_at when distance=$&band cross=last from=$&start to=$&stop
  if offset_end = -1 | vref_end < 0 | settled_at < 0
    echo "error: a measure found nothing at code $bits"
    quit 1
  end
  let error_uv = offset_end*1e6
  let settle_us = (settled_at - start)*1e6
  let code{$bits}_error_uv = error_uv
  let code{$bits}_settle_us = settle_us
  print code{$bits}_error_uv
  print code{$bits}_settle_us
  if abs(error_uv) > abs(worst_error_uv)
    let worst_error_uv = error_uv
  end
  if settle_us > worst_settle_us
    let worst_settle_us = settle_us
  end
  let i = i + 1
end
print worst_error_uv
print worst_settle_us
.endc

.end
