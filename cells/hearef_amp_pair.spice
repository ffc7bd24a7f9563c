* hearef_amp_pair: input pair, folding sinks and mirror load of the first stage

.subckt hearef_amp_pair VDD VSS inn inp tail fa fb nbias mir out1

* Input pair, 1200 um2 a device for 0.35 mV sigma, n-well on tail
* W/L = 33 puts the pair in weak inversion, so its gm outweighs the sinks and the mirror in the offset.
xmia fa inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=6 ad=100 as=100 pd=401 ps=401
xmib fb inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=6 ad=100 as=100 pd=401 ps=401

* Folding sinks, 3 uA each
xmsa fa nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=7.5 as=7.5 pd=31 ps=31
xmsb fb nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=7.5 as=7.5 pd=31 ps=31

* Mirror load, 1 uA each, 400 um2 so its mismatch stays under 0.2 mV at the input
xmla mir mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=25 as=25 pd=101 ps=101
xmlb out1 mir VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=25 as=25 pd=101 ps=101
.ends hearef_amp_pair
