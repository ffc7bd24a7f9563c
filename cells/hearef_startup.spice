* hearef_startup: holds the core at a preset current until the amplifier can take over

.subckt hearef_startup VDD VSS pg pcas startb ready EN enable enable_b

* Sense copy, a quarter of a core branch while starting
xms ss pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=14 ad=2.5 as=2.5 pd=11 ps=11
xmsc sense pcas ss ss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=2.5 as=2.5 pd=11 ps=11

* Sink, 2 MOhm across the detector's Vgs, so the release point does not follow VDD
xrk1 sense rk1 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk2 rk1 rk2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk3 rk2 rk3 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk4 rk3 rk4 VSS sky130_fd_pr__res_high_po w=0.35 l=500

* Hysteresis, a further 6 MOhm shorted while starting
* Once released, the detector holds at a quarter of the release current, so the loop's own settling can't
* hand the core back to the start-up. The sense copy then runs in triode at about VDD / 8 MOhm.
xrk5 rk4 rk5 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk6 rk5 rk6 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk7 rk6 rk7 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk8 rk7 rk8 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk9 rk8 rk9 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk10 rk9 rk10 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk11 rk10 rk11 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk12 rk11 rk12 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk13 rk12 rk13 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk14 rk13 rk14 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk15 rk14 rk15 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrk16 rk15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500
xmhy rk4 det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

* Release needs the core current and the amplifier's ready together
* ready comes from a replica of the amplifier's tail and input device, which at ss, -40 C carries current
* only above about 2.3 V, while the core can run from about 1.8 V.
xmdet det sense armed VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xmready armed ready VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* Pull-up of det, on while EN is high, so det is high with no core current
* Once released only a third of it stays, because its current grows with VDD and it is drawn for as long as the
* reference runs. The weaker pull-up also widens the hysteresis.
xmup1 det enable_b upm1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmup2 upm1 VSS upm2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmup3 upm2 VSS upm3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmup4 upm3 VSS upm4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmup5 upm4 VSS upm5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmup6 upm5 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmus1 det startb usm VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xmus2 usm startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* startb, low while starting
xmip startb det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
xmin startb det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Preset of pg while starting
* A half-size diode-connected copy of a core source sits on pg and is switched at its source. It takes what the
* clamped second stage leaves of the sink, at most a fifth, so the core waits below its final current. The switch
* has VSS on its gate while starting and conducts from about 1 V of supply, where a transmission gate on pg,
* which sits mid-supply, did not.
xmps preset startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmpre pg pg preset preset sky130_fd_pr__pfet_g5v0d10v5 w=10 l=14 ad=5 as=5 pd=21 ps=21

* Power-down
* EN takes no bias from the core, which is off while EN is low. The pull-down conducts only above its
* diode's threshold, so it costs nothing off, and the pin capacitor keeps a supply edge from coupling
* an open EN high through the input PMOS.
xenpd EN EN enpd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long diode, conducts from about 0.5 V to 0.9 V over the corners
xrenpd1 enpd renpd1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 4 MOhm in all, so the pull-down takes about 0.8 uA at 5.5 V
xrenpd2 renpd1 renpd2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ same unit
xrenpd3 renpd2 renpd3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ same unit
xrenpd4 renpd3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ same unit
xcen EN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, so a 1 us step to 5.5 V lifts an open EN by 0.1 V rather than 0.7 V

* EN buffer, threshold 0.40 VDD to 0.46 VDD over the corners
xenp enable_b EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, so a slow EN draws at most about 12 uA while it crosses
xenn enable_b EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ as long as xenp, which sets the threshold
xenbp enable enable_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, it drives only two gates
xenbn enable enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width

* Off state
xoffpg pg enable VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, pg carries no current once the sources are off
xoffdet det enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum width, holds startb high and the preset open
.ends hearef_startup
