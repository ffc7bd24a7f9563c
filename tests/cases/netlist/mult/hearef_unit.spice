* Deliberate broken case, must raise mult: xunit sets m=2 on the own subcircuit hearef_unit
.subckt hearef_unit A B SUB
xr A B SUB sky130_fd_pr__res_high_po w=1.41 l=10
.ends hearef_unit
