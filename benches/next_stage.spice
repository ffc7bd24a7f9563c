* Next stage on VREF: 1 pF of MIM and the gates of two NMOS input pairs

.subckt hearef_next_stage VREF VDD VSS
xc VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* pair A
xma1 VDD VREF taila VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xma2 VDD VREF taila VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xra taila VSS VSS sky130_fd_pr__res_high_po w=1.41 l=100

* pair B
xmb1 VDD VREF tailb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xmb2 VDD VREF tailb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xrb tailb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=100
.ends hearef_next_stage
