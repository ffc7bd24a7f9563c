* Deliberate broken case, must raise file: hearef_sink.spice holds .subckt hearef_load
.subckt hearef_load A B SUB
xr A B SUB sky130_fd_pr__res_high_po w=1.41 l=30
.ends hearef_load
