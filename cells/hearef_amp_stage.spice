* hearef_amp_stage: bias, cascodes, second stage and output clamp of the error amplifier

.subckt hearef_amp_stage VDD VSS inn out startb ready enable enable_b tail fa fb nbias mir out1

* Bias, about 0.5 uA of Vgs over 1.7 MOhm
* The amplifier keeps its own bias rather than a copy of pg, so no bias grows as pg falls at power-up.
* The NMOS pair is wide and near weak inversion, so the PMOS diode, xmn2 and xmp2 each keep at least 0.2 V of
* Vds - Vdsat at 2.7 V in every corner.
xmn1 bn bc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmn2 pbias bn bc VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33
xrb1 bc rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=850
xrb2 rb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
xmp1 pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmp2 bn pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmkick bn startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ starts the bias while startb is low

* Tail, 3.6 uA
xmt tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10 as=10 pd=41 ps=41

* Sink bias, 1.1 uA into a narrow copy of the sink stack
xmbn nbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=14 ad=3 as=3 pd=13 ps=13
xmdn1 nbias nbias dn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9
xmdn2 dn nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9

* Reference for the clamp, 0.5 uA into a small diode
* It is up as soon as pbias is, while the sink gates on nbias take microseconds, so the clamp holds out1 from the start.
xmbq nref pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdq nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5

* Ready, the current of a 1/16 replica of the tail and of one input device, into a diode
* The replica reads the pair's headroom at the same inn, so ready rises only once the real tail can conduct.
xmtr rtail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=14 ad=0.625 as=0.625 pd=3.5 ps=3.5
xmir ready inn rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xmrd ready ready VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.25 as=0.25 pd=2 ps=2

* Cascode bias
* The diode matches the cascodes' density and body, so the folding nodes sit near 0.5 uA x 1.6 MOhm, which keeps
* the top device of each sink stack at least 0.16 V above Vdsat at 2.7 V.
xmbc ncas pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdc ncas ncas rc VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
xrc1 rc rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=800
xrc2 rc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800

* Folded cascodes
xmca mir ncas fa VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xmcb out1 ncas fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* Second stage, 3.9 uA
* Weak inversion, so a small move of out1 gives a large pull-up on pg, and the density of the mirror load,
* so out1 sits at the mirror's voltage and both cascodes see the same Vds. With unequal Vds their
* impact-ionisation currents differ above 4 V and the offset rose by 0.13 mV at 5.5 V.
xmcs out out1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=8 ad=100 as=100 pd=401 ps=401
xmsk out nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=10 ad=1.65 as=1.65 pd=7.6 ps=7.6

* Miller compensation
xcc out zc sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF
xrz zc out1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 4/gm2, small enough that gm1 Rz leaves no plateau above 0 dB

* Output clamp
* A replica of the second stage at 1/16 compares itself with 0.2 uA, so the second stage never carries much less than
* 80% of its sink. The loop then drives pg down, towards more core current, only with the last 20% or so, and a loop
* that asks for more current while the supply is too low for the core (a dip, a slow ramp) cannot wind pg far below
* its settled level. Above the threshold the clamp is idle and the loop is unchanged.
* The clamp pulls out1 down through an inverter and an NMOS rather than a PMOS follower, because a follower stops
* a threshold above its gate and leaves the second stage off below about 2.2 V.
xmr clamp out1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=8 ad=6.25 as=6.25 pd=26 ps=26
xmrn clamp nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=20 ad=0.4 as=0.4 pd=2.6 ps=2.6
xmci clampn clamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
xmcp clampn pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=14 ad=0.25 as=0.25 pd=2 ps=2
xmpd out1 clampn pdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

xrpd pdn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* Holds the second stage near its clamp while starting, with a few microamps that the clamp overrides
xmsh out1 startb hold VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmhs hold pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=7 ad=6.25 as=6.25 pd=26 ps=26

* Power-down
* pbias at VDD turns off the bias and every copy of it. bn is held low as well, or the stored charge on
* it keeps xmn2 conducting from pbias.
xoffpb pbias enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it only holds gates
xoffbn bn enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it only holds a gate
xoffnb nbias enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, sinks and second-stage load off
.ends hearef_amp_stage
