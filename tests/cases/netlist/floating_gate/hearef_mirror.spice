* Deliberate broken case, must raise gate-dc: the mirror gate net pg has lost its diode connection and reaches only gates
.subckt hearef_mirror VDD VSS OUT
xm1 nd pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xm2 OUT pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xr nd VSS VSS sky130_fd_pr__res_high_po w=1.41 l=50
.ends hearef_mirror
