* Deliberate broken case, must raise mos-params: xtrim2 does not give ad
.subckt hearef VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN
xrtop VDD VREF VSS sky130_fd_pr__res_high_po w=1.41 l=40
xrbot VREF VSS VSS sky130_fd_pr__res_high_po w=1.41 l=40
xtrim0 VREF TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xtrim1 VREF TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xtrim2 VREF TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.5 pd=3 ps=3
xtrim3 VREF TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xen VREF EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends hearef
