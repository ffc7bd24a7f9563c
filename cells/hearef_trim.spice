* Hearef trim tap selector, a 16:1 transmission-gate tree

.subckt hearef_trim VDD VSS tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 TRIM0 TRIM1 TRIM2 TRIM3 VREF

* Bit inverters
* Each complement drives 16 switch gates, and this small pair still switches them in about 2 ns at ss, 2.7 V, -40 C.
xinv0_n TRIM0_B TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinv0_p TRIM0_B TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xinv1_n TRIM1_B TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinv1_p TRIM1_B TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xinv2_n TRIM2_B TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinv2_p TRIM2_B TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xinv3_n TRIM3_B TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xinv3_p TRIM3_B TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Tap wire loads
ctap0 tap0 VSS 20f $ estimated wire load
ctap1 tap1 VSS 20f $ estimated wire load
ctap2 tap2 VSS 20f $ estimated wire load
ctap3 tap3 VSS 20f $ estimated wire load
ctap4 tap4 VSS 20f $ estimated wire load
ctap5 tap5 VSS 20f $ estimated wire load
ctap6 tap6 VSS 20f $ estimated wire load
ctap7 tap7 VSS 20f $ estimated wire load
ctap8 tap8 VSS 20f $ estimated wire load
ctap9 tap9 VSS 20f $ estimated wire load
ctap10 tap10 VSS 20f $ estimated wire load
ctap11 tap11 VSS 20f $ estimated wire load
ctap12 tap12 VSS 20f $ estimated wire load
ctap13 tap13 VSS 20f $ estimated wire load
ctap14 tap14 VSS 20f $ estimated wire load
ctap15 tap15 VSS 20f $ estimated wire load

* Switch sizing
* The taps sit near 1.25 V with the PMOS body on VDD, so the PMOS half of every gate is nearly off
* (about 4.6 MOhm at ss, 2.7 V, -40 C) and the NMOS carries the signal alone there (about 5.4 kOhm).
* Four in series give about 22 kOhm, a 26 ns time constant into the next stage's 1.15 pF.
* Minimum length and 2 um width keep the leakage drawn from any tap under 0.2 nA at ff, 5.5 V, 125 C.
* Equal NMOS and PMOS widths let their gate charge partly cancel at each code change.

* TRIM0 level
xn_pair0_tap0 tap0 TRIM0_B pair0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair0_tap0 tap0 TRIM0 pair0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair0_tap1 tap1 TRIM0 pair0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair0_tap1 tap1 TRIM0_B pair0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair1_tap2 tap2 TRIM0_B pair1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair1_tap2 tap2 TRIM0 pair1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair1_tap3 tap3 TRIM0 pair1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair1_tap3 tap3 TRIM0_B pair1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair2_tap4 tap4 TRIM0_B pair2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair2_tap4 tap4 TRIM0 pair2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair2_tap5 tap5 TRIM0 pair2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair2_tap5 tap5 TRIM0_B pair2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair3_tap6 tap6 TRIM0_B pair3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair3_tap6 tap6 TRIM0 pair3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair3_tap7 tap7 TRIM0 pair3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair3_tap7 tap7 TRIM0_B pair3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair4_tap8 tap8 TRIM0_B pair4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair4_tap8 tap8 TRIM0 pair4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair4_tap9 tap9 TRIM0 pair4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair4_tap9 tap9 TRIM0_B pair4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair5_tap10 tap10 TRIM0_B pair5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair5_tap10 tap10 TRIM0 pair5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair5_tap11 tap11 TRIM0 pair5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair5_tap11 tap11 TRIM0_B pair5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair6_tap12 tap12 TRIM0_B pair6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair6_tap12 tap12 TRIM0 pair6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair6_tap13 tap13 TRIM0 pair6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair6_tap13 tap13 TRIM0_B pair6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair7_tap14 tap14 TRIM0_B pair7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair7_tap14 tap14 TRIM0 pair7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair7_tap15 tap15 TRIM0 pair7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair7_tap15 tap15 TRIM0_B pair7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM1 level
xn_quad0_pair0 pair0 TRIM1_B quad0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad0_pair0 pair0 TRIM1 quad0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad0_pair1 pair1 TRIM1 quad0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad0_pair1 pair1 TRIM1_B quad0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad1_pair2 pair2 TRIM1_B quad1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad1_pair2 pair2 TRIM1 quad1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad1_pair3 pair3 TRIM1 quad1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad1_pair3 pair3 TRIM1_B quad1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad2_pair4 pair4 TRIM1_B quad2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad2_pair4 pair4 TRIM1 quad2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad2_pair5 pair5 TRIM1 quad2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad2_pair5 pair5 TRIM1_B quad2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad3_pair6 pair6 TRIM1_B quad3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad3_pair6 pair6 TRIM1 quad3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad3_pair7 pair7 TRIM1 quad3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad3_pair7 pair7 TRIM1_B quad3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM2 level
xn_half0_quad0 quad0 TRIM2_B half0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half0_quad0 quad0 TRIM2 half0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half0_quad1 quad1 TRIM2 half0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half0_quad1 quad1 TRIM2_B half0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half1_quad2 quad2 TRIM2_B half1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half1_quad2 quad2 TRIM2 half1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half1_quad3 quad3 TRIM2 half1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half1_quad3 quad3 TRIM2_B half1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM3 level
* The code is two's complement, so a low TRIM3 selects the upper half (code 0000 is tap8).
xn_VREF_half1 half1 TRIM3_B VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_VREF_half1 half1 TRIM3 VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_VREF_half0 half0 TRIM3 VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_VREF_half0 half0 TRIM3_B VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

.ends hearef_trim
