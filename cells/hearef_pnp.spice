* hearef_pnp: 1:8 PNP matrix with Q3 beside it

.subckt hearef_pnp na nq2 nq3 VSS

* Q1, centre of the 3x3 matrix
xq1 VSS VSS na sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, the eight around Q1
xq2_1 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS nq2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, output branch
xq3 VSS VSS nq3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* The dummy ring of the layout has every terminal on VSS, so LVS drops it and the schematic leaves it out.
.ends hearef_pnp
