* Deliberate broken case, must raise gate-dc: the gate net g reaches only a resistor to a capacitor, with no DC path
.subckt hearef_filter VSS OUT
xm1 OUT g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xr g gc VSS sky130_fd_pr__res_high_po w=1.41 l=100
xc gc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends hearef_filter
