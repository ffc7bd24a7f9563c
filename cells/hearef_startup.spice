* hearef_startup: pulls pg down until the core carries current

.subckt hearef_startup VDD VSS pg pcas startb

* Sense copy, a quarter of a core branch
xms ss pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=14 ad=2.5 as=2.5 pd=11 ps=11
xmsc sense pcas ss ss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11

* Sink, 2 MOhm across the detector's Vgs, so the release point does not follow VDD
xrk1 sense rk1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk2 rk1 rk2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk3 rk2 rk3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk4 rk3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500
xmdet det sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xmup1 det VSS upm VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ always on, so det is high with no core current
xmup2 upm VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* startb, low while starting
xmip startb det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmin startb det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Limited pull-down on pg
xrlim pg pdn VSS sky130_fd_pr__res_high_po w=0.35 l=200
xmpd pdn det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
.ends hearef_startup
