* Hearef headroom: Vds - Vdsat of every device of the amplifier, sources and start-up, settled at {vdd}, code 0000

.include hearef_cells.spice

.param vdd=2.7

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

* EN held high through 1 kOhm
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

* Devices are named as in the schematics, so this deck runs only with signoff sim --schematic.
* The lower device of a series pair (xmsa2, xmsa3, xmsb2, xmsb3, xmdn2, xmn1) sits at a small Vds by design and is left out,
* as are the clamp replica xmr and the start-up's sense copy xms and xmsc, which compare currents and sit in triode once
* their comparison is decided.
.control
tran 100n 80u
meas tran vref_final avg v(vref) from=70u to=80u
meas tran det_final avg v(xdut.xstartup.det) from=70u to=80u

* A bracket right after a variable would index it, so the parameter names are variables too.
set vds = "[vds]"
set vdsat = "[vdsat]"
let worst = 10
set worst_device = none
foreach device xsources.xmpa.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmpb.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmpo.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmca.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmcb.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmco.msky130_fd_pr__pfet_g5v0d10v5 xsources.xmpc.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmp1.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmp2.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmt.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmbn.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmbq.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmtr.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmir.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmbc.msky130_fd_pr__pfet_g5v0d10v5 xamp.xstage.xmcs.msky130_fd_pr__pfet_g5v0d10v5 xamp.xpair.xmia.msky130_fd_pr__pfet_g5v0d10v5 xamp.xpair.xmib.msky130_fd_pr__pfet_g5v0d10v5 xamp.xpair.xmla.msky130_fd_pr__pfet_g5v0d10v5 xamp.xpair.xmlb.msky130_fd_pr__pfet_g5v0d10v5
  let margin = abs(@m.xdut.$device$vds) - abs(@m.xdut.$device$vdsat)
  echo "headroom $device $&margin"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device xamp.xstage.xmn2.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmdn1.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmdq.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmdc.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmca.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmcb.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmsk.msky130_fd_pr__nfet_g5v0d10v5 xamp.xstage.xmrn.msky130_fd_pr__nfet_g5v0d10v5 xamp.xpair.xmsa1.msky130_fd_pr__nfet_g5v0d10v5 xamp.xpair.xmsb1.msky130_fd_pr__nfet_g5v0d10v5
  let margin = abs(@m.xdut.$device$vds) - abs(@m.xdut.$device$vdsat)
  echo "headroom $device $&margin"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end

let worst_mv = worst * 1e3
if (vref_final > 1.0) & (vref_final < 1.5) & (det_final < 0.5)
  echo "headroom_min_mv = $&worst_mv"
  echo "headroom device $worst_device"
else
  echo "hearef is not in its working state: VREF $&vref_final V"
end
.endc
.end
