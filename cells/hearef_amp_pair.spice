* hearef_amp_pair: input pair, folding sinks and mirror load of the first stage

.subckt hearef_amp_pair VDD VSS inn inp tail fa fb nbias mir out1

* Input pair, 3200 um2 a device, n-well on tail
* W/L = 32 keeps the pair near weak inversion, so its gm outweighs the sinks and the mirror in the offset.
xmia fa inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=320 l=10 ad=160 as=160 pd=641 ps=641
xmib fb inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=320 l=10 ad=160 as=160 pd=641 ps=641

* Folding sinks, 3 uA each
* Two L = 20 um devices in series, because the offset that a sink adds falls as 1/L and the kit's bins stop at 20 um.
xmsa1 fa nbias sa VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
xmsa2 sa nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
xmsb1 fb nbias sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21
xmsb2 sb nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=5 as=5 pd=21 ps=21

* Mirror load, 1 uA each, 1600 um2
* W/L matches the second stage's density, so out1 rests at the mirror's voltage.
xmla mir mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 ad=50 as=50 pd=201 ps=201
xmlb out1 mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=16 ad=50 as=50 pd=201 ps=201
.ends hearef_amp_pair
