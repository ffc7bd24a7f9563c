* hearef_amp_stage: bias, cascodes, second stage and output clamp of the error amplifier

.subckt hearef_amp_stage VDD VSS inn out startb ready enable enable_b tail fa fb nbias mir out1

* Bias, 1 uA of Vgs over 850 kOhm
* The amplifier keeps its own bias rather than a copy of pg, so no bias grows as pg falls at power-up.
xmn1 bn bc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmn2 pbias bn bc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xrb1 bc rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=425
xrb2 rb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=425
xmp1 pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=14 ad=2.5 as=2.5 pd=11 ps=11
xmp2 bn pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=14 ad=2.5 as=2.5 pd=11 ps=11
xmkick bn startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ starts the bias while startb is low

* Tail, 4 uA
xmt tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10 as=10 pd=41 ps=41

* Sink bias, 2.4 uA into a copy of the sink stack, so the 3 pF of sink gates charges in about 2 us
xmbn nbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=14 ad=6 as=6 pd=25 ps=25
xmdn1 nbias nbias dn VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4 as=4 pd=17 ps=17
xmdn2 dn nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4 as=4 pd=17 ps=17

* Reference for the clamp, 0.5 uA into a small diode
* It is up as soon as pbias is, while the sink gates on nbias take microseconds, so the clamp holds out1 from the start.
xmbq nref pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdq nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5

* Ready, the current of a 1/8 replica of the tail and of one input device, into a diode
* The replica reads the pair's headroom at the same inn, so ready rises only once the real tail can conduct.
xmtr rtail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmir ready inn rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=20 as=20 pd=81 ps=81
xmrd ready ready VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Cascode bias
* The diode matches the cascodes' density and body, so the folding nodes sit near 0.5 uA x 1.3 MOhm, 0.62 V to 0.74 V
* over the corners, which keeps the sink stacks (Vov about 0.5 V) saturated.
xmbc ncas pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdc ncas ncas rc VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11
xrc1 rc rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=650
xrc2 rc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=650

* Folded cascodes
xmca mir ncas fa VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xmcb out1 ncas fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21

* Second stage, 4 uA
* Weak inversion, so a small move of out1 gives a large pull-up on pg, and the density of the mirror load,
* so out1 sits at the mirror's voltage and both cascodes see the same Vds. With unequal Vds their
* impact-ionisation currents differ above 4 V and the offset rose by 0.13 mV at 5.5 V.
xmcs out out1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=8 ad=100 as=100 pd=401 ps=401
xmsk out nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=10 ad=1.65 as=1.65 pd=7.6 ps=7.6

* Miller compensation
xcc out zc sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF
xrz zc out1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 4/gm2, small enough that gm1 Rz leaves no plateau above 0 dB

* Output clamp
* A replica of the second stage at 1/8 compares itself with 0.15 uA. When the first stage drives out1 towards VDD,
* xmpd holds the second stage at about 1.2 uA, so Cc never charges to a voltage that the loop must later slew back
* while every branch overshoots.
xmr clamp out1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=8 ad=12.5 as=12.5 pd=51 ps=51
xmrn clamp nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmpd out1 clamp pdn out1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

* While starting the clamp compares with 0.375 uA, so the second stage already carries 3/4 of the sink's 4 uA
* when the start-up lets go and pg does not drop at the hand-over.
xmrw rw startb clamp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmrw1 rw nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=20 ad=0.45 as=0.45 pd=2.7 ps=2.7
xrpd pdn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* Holds the second stage near its clamp while starting, with 5 uA that the clamp overrides
xmsh out1 startb hold VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmhs hold pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=7 ad=6.25 as=6.25 pd=26 ps=26

* Power-down
* pbias at VDD turns off the bias and every copy of it. bn is held low as well, or the stored charge on
* it keeps xmn2 conducting from pbias.
xoffpb pbias enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it only holds gates
xoffbn bn enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it only holds a gate
xoffnb nbias enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, sinks and second-stage load off
.ends hearef_amp_stage
