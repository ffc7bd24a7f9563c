* Clean case: a small hierarchy in the style of the cells that must give no finding
.subckt hearef_follower VDD VSS IN OUT
XM1 VDD IN OUT VSS SKY130_FD_PR__NFET_G5V0D10V5 W=4 L=1 AD=2 AS=2 PD=9 PS=9
xrload OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=60
xcout OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cwire_in IN VSS 20f
cwire_out OUT VSS 35f
.ends hearef_follower
