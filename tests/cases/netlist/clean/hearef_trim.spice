* Clean case: a small hierarchy in the style of the cells that must give no finding
.subckt hearef_trim TOP VSS TRIM0 TRIM1 TRIM2 TRIM3

* one segment per trim bit
xr0 TOP s0 VSS sky130_fd_pr__res_high_po w=1.41 l=5
xsw0 s0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; bit 0
xr1 TOP s1 VSS sky130_fd_pr__res_high_po w=1.41 l=10
xsw1 s1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; bit 1
xr2 TOP s2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xsw2 s2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; bit 2
xr3 TOP s3 VSS sky130_fd_pr__res_high_po w=1.41 l=40
xsw3 s3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; bit 3
.ends hearef_trim
