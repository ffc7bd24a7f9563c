* Hearef trim tap selector: pin inputs and a 16:1 transmission-gate tree

.subckt hearef_trim VDD VSS tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 TRIM0 TRIM1 TRIM2 TRIM3 VREF enable_b

* Bias current
* Every pin pull-down and every inverter below is starved by a copy of one current I, set by tap0 on a long
* NMOS. No stage can then draw more than its copy at any pin level, at the cost that the pins do nothing
* until the core has started. The pins and the tree carry no current of their own, so 2 I is the whole
* static draw.
xbias_set pbias tap0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ I from 1.2 V on the gate, 0.10 uA at ss_cold to 0.25 uA at ff_hot
xbias_p pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit PMOS, one copy of I
xbias_copy nbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit PMOS, hands I to the NMOS side
xbias_n nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS, one copy of I

* Pin inputs
* Each pin has a pull-down of I and two starved inverters, and each inverter feeds one gate driver.
* A driver moves its gates at about I, so the 16 gates of a TRIM0 driver take 0.5 us to 0.7 us
* (10% to 90%). Drivers pull up at 1.25 I, so a rising gate leads the falling one and the new path
* conducts before the old one opens. Both measures keep VREF from moving the wrong way at a code step
* (within 0.3 mV at tt and ff_hot and 1.5 mV at ss_cold for 1000 to 0111 and back in trim_step, where direct pin
* drive gave 6.8 mV at ff_hot).
* TRIM1 to TRIM3 repeat the TRIM0 sizes.

* TRIM0 input
xpull0 TRIM0 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS, I from the pin, so an open pin reads 0
xin0_up in0_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit PMOS, limits the stage to I
xin0_p trim0_n TRIM0 in0_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ small, about 1.5 fF on the pin
xin0_n trim0_n TRIM0 in0_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ small, about 1.5 fF on the pin
xin0_down in0_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS, limits the stage to I
xre0_up re0_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit PMOS
xre0_p trim0_p trim0_n re0_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre0_n trim0_p trim0_n re0_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre0_down re0_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS
xsel0_up sel0_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05 $ 1.25 units, pulls up at 1.25 I
xsel0_p sel0 trim0_n sel0_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel0_n sel0 trim0_n sel0_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel0_down sel0_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS, pulls down at I
xsel0b_up sel0b_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05 $ 1.25 units
xsel0b_p sel0_b trim0_p sel0b_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel0b_n sel0_b trim0_p sel0b_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel0b_down sel0b_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ unit NMOS

* TRIM1 input
xpull1 TRIM1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin1_up in1_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin1_p trim1_n TRIM1 in1_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin1_n trim1_n TRIM1 in1_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin1_down in1_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre1_up re1_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre1_p trim1_p trim1_n re1_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre1_n trim1_p trim1_n re1_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre1_down re1_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1_up sel1_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel1_p sel1 trim1_n sel1_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1_n sel1 trim1_n sel1_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1_down sel1_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1b_up sel1b_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel1b_p sel1_b trim1_p sel1b_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1b_n sel1_b trim1_p sel1b_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel1b_down sel1b_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* TRIM2 input
xpull2 TRIM2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin2_up in2_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin2_p trim2_n TRIM2 in2_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin2_n trim2_n TRIM2 in2_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin2_down in2_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre2_up re2_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre2_p trim2_p trim2_n re2_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre2_n trim2_p trim2_n re2_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre2_down re2_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2_up sel2_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel2_p sel2 trim2_n sel2_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2_n sel2 trim2_n sel2_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2_down sel2_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2b_up sel2b_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel2b_p sel2_b trim2_p sel2b_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2b_n sel2_b trim2_p sel2b_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel2b_down sel2b_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* TRIM3 input
xpull3 TRIM3 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin3_up in3_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin3_p trim3_n TRIM3 in3_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin3_n trim3_n TRIM3 in3_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xin3_down in3_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre3_up re3_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre3_p trim3_p trim3_n re3_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre3_n trim3_p trim3_n re3_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xre3_down re3_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3_up sel3_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel3_p sel3 trim3_n sel3_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3_n sel3 trim3_n sel3_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3_down sel3_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3b_up sel3b_up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.525 l=20 ad=0.2625 as=0.2625 pd=2.05 ps=2.05
xsel3b_p sel3_b trim3_p sel3b_up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3b_n sel3_b trim3_p sel3b_down VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsel3b_down sel3b_down nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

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
xn_pair0_tap0 tap0 sel0_b pair0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair0_tap0 tap0 sel0 pair0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair0_tap1 tap1 sel0 pair0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair0_tap1 tap1 sel0_b pair0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair1_tap2 tap2 sel0_b pair1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair1_tap2 tap2 sel0 pair1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair1_tap3 tap3 sel0 pair1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair1_tap3 tap3 sel0_b pair1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair2_tap4 tap4 sel0_b pair2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair2_tap4 tap4 sel0 pair2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair2_tap5 tap5 sel0 pair2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair2_tap5 tap5 sel0_b pair2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair3_tap6 tap6 sel0_b pair3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair3_tap6 tap6 sel0 pair3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair3_tap7 tap7 sel0 pair3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair3_tap7 tap7 sel0_b pair3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair4_tap8 tap8 sel0_b pair4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair4_tap8 tap8 sel0 pair4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair4_tap9 tap9 sel0 pair4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair4_tap9 tap9 sel0_b pair4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair5_tap10 tap10 sel0_b pair5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair5_tap10 tap10 sel0 pair5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair5_tap11 tap11 sel0 pair5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair5_tap11 tap11 sel0_b pair5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair6_tap12 tap12 sel0_b pair6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair6_tap12 tap12 sel0 pair6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair6_tap13 tap13 sel0 pair6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair6_tap13 tap13 sel0_b pair6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair7_tap14 tap14 sel0_b pair7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair7_tap14 tap14 sel0 pair7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_pair7_tap15 tap15 sel0 pair7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_pair7_tap15 tap15 sel0_b pair7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM1 level
xn_quad0_pair0 pair0 sel1_b quad0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad0_pair0 pair0 sel1 quad0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad0_pair1 pair1 sel1 quad0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad0_pair1 pair1 sel1_b quad0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad1_pair2 pair2 sel1_b quad1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad1_pair2 pair2 sel1 quad1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad1_pair3 pair3 sel1 quad1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad1_pair3 pair3 sel1_b quad1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad2_pair4 pair4 sel1_b quad2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad2_pair4 pair4 sel1 quad2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad2_pair5 pair5 sel1 quad2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad2_pair5 pair5 sel1_b quad2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad3_pair6 pair6 sel1_b quad3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad3_pair6 pair6 sel1 quad3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_quad3_pair7 pair7 sel1 quad3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_quad3_pair7 pair7 sel1_b quad3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM2 level
xn_half0_quad0 quad0 sel2_b half0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half0_quad0 quad0 sel2 half0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half0_quad1 quad1 sel2 half0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half0_quad1 quad1 sel2_b half0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half1_quad2 quad2 sel2_b half1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half1_quad2 quad2 sel2 half1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_half1_quad3 quad3 sel2 half1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_half1_quad3 quad3 sel2_b half1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* TRIM3 level
* The code is two's complement, so a low TRIM3 selects the upper half (code 0000 is tap8).
xn_VREF_half1 half1 sel3_b VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_VREF_half1 half1 sel3 VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_VREF_half0 half0 sel3 VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_VREF_half0 half0 sel3_b VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* Power-down
* The bias already stops with the core, since tap0 sets it. nbias is held low too, so no pin level can
* open a path through the starved stages.
xoffnb nbias enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it only holds gates
xoffvref VREF enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, so its leakage at 125 C is far below the 30 nA of one trim step

.ends hearef_trim
