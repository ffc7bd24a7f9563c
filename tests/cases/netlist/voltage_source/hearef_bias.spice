* Deliberate broken case, must raise element: hearef_bias holds an ideal voltage source (a 0 V ammeter)
.subckt hearef_bias VDD VSS OUT
vsense VDD vdd_sense 0
xm1 OUT OUT vdd_sense VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xr OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=100
.ends hearef_bias
