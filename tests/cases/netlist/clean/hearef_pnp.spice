* Clean case: a small hierarchy in the style of the cells that must give no finding
.subckt hearef_pnp VDD VSS
xr VDD e VSS sky130_fd_pr__res_high_po w=1.41 l=100
xq VSS VSS e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends hearef_pnp
