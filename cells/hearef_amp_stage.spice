* hearef_amp_stage: bias, cascodes and second stage of the error amplifier

.subckt hearef_amp_stage VDD VSS bias out startb tail fa fb nbias mir out1

* Tail, 4 uA at the core's current density
xmt tail bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10 as=10 pd=41 ps=41

* Bias copies, 0.5 uA each
xmbn nbias bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdn nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=15 ad=1.25 as=1.25 pd=6 ps=6
xmbc ncas bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmdc ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3 $ weak, so the sinks keep about 0.35 V

* Folded cascodes
xmca mir ncas fa VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
xmcb out1 ncas fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21

* Second stage, 4 uA, densities matched to the mirror and the nbias diode
* The PMOS runs in weak inversion because its gm must outweigh the copies of pg that bias the sink, or the local loop through nbias reaches unity near the crossover.
xmcs out out1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=8 ad=100 as=100 pd=401 ps=401
xmsk out nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=10 as=10 pd=41 ps=41

* Miller compensation
xcc out zc sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, crossover near 180 kHz
xrz zc out1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 4/gm2, small enough that gm1 Rz leaves no plateau above 0 dB

* Holds the second stage off while starting
xmst out1 startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
.ends hearef_amp_stage
