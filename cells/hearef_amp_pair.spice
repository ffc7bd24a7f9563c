* hearef_amp_pair: input pair, folding sinks and mirror load of the first stage

.subckt hearef_amp_pair VDD VSS inn inp tail fa fb nbias mir out1

* Input pair, 3200 um2 a device, n-well on tail
* W/L = 32 keeps the pair near weak inversion, so its gm outweighs the sinks and the mirror in the offset.
xmia fa inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=320 l=10 ad=160 as=160 pd=641 ps=641
xmib fb inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=320 l=10 ad=160 as=160 pd=641 ps=641

* Folding sinks, 3 uA each
* Three L = 20 um devices in series, because the offset that a sink adds falls as 1/L and the kit's bins stop
* at 20 um. W/L stays at 1/4, so the sinks still carry 1.25 times the current of the stage's bias diode (8/40).
xmsa1 fa nbias sa1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31
xmsa2 sa1 nbias sa2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31
xmsa3 sa2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31
xmsb1 fb nbias sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31
xmsb2 sb1 nbias sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31
xmsb3 sb2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=7.5 as=7.5 pd=31 ps=31

* Mirror load, 1 uA each, 2500 um2
* W/L = 6.25 matches the second stage's density, so out1 rests at the mirror's voltage.
xmla mir mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=125 l=20 ad=62.5 as=62.5 pd=251 ps=251
xmlb out1 mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=125 l=20 ad=62.5 as=62.5 pd=251 ps=251
.ends hearef_amp_pair
