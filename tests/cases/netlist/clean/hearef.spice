* Clean case: a small hierarchy in the style of the cells that must give no finding
.SUBCKT hearef VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN
xdiv VDD VSS mid hearef_divider
xtrim mid VSS TRIM0 TRIM1 TRIM2 TRIM3 hearef_trim
xfollow VDD VSS mid VREF hearef_follower
xen mid EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* two repeated PNP branches
xpnp0 VDD VSS hearef_pnp
xpnp1 VDD VSS hearef_pnp

cwire_mid mid VSS 40f $ estimated wire load
.ENDS hearef
