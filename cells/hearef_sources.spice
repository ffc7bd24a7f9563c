* hearef_sources: cascoded PMOS branches of the core and the output

.subckt hearef_sources VDD VSS pg pcas na nb ntop

* Main sources at Vov 0.4 V and 280 um2; the model bench reads a ratio sigma of 0.65% over 30 samples
* The output device is 0.55% wider. Its cascode sits on pcas_out, 0.16 V above the core cascodes, so it sees 0.16 V
* less Vsd, and channel-length modulation at L = 14 um (about 1.4%/V) would otherwise leave the output branch short.
* The extra width also brings back the 1 mV that the RC extraction of the resistor array takes off code 0.
* The supply reaches VREF only through the difference of output conductance between the output source and the core
* sources, so the less their Vsd differs, the better the low-frequency PSRR: at ff, 125 C, 2.7 V, where the output
* source is nearest the edge of saturation, 0.2 V apart gave 55.7 dB and 0.16 V gives 59.3 dB.
xmpa sa pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10 as=10 pd=41 ps=41
xmpb sb pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=14 ad=10 as=10 pd=41 ps=41
xmpo so pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20.11 l=14 ad=10.055 as=10.055 pd=41.22 ps=41.22

* Cascodes, each in its own n-well at its source
* L = 4 um because the 2 um bin of the kit has a strong impact-ionisation current (0.6 uA at ss, -40 C, 4 V).
* pcas and pcas_out are held near 0.3 V and 0.46 V from VSS, so the cascodes keep a few hundred mV across them at any
* supply and the supply lands on the matched main devices, where impact ionisation is equal in every branch.
xmca na pcas sa sa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xmcb nb pcas sb sb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xmco ntop pcas_out so so sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* pcas bias, an eighth-size branch into 1 MOhm, rising with temperature as the cascode Vsg falls
* The core cascodes sit on a tap near 0.3 V, low enough that their main devices stay saturated down to about 2 V,
* so pg needs no extra drive at a low supply and the core current does not jump as a supply that dipped to 2 V
* comes back. The output cascode drains into ntop, about 0.5 V above na, so it takes the top of the string; its
* Vds - Vdsat is 0.2 V at ff, 125 C, 2.7 V, its lowest.
* The branch's own cascode keeps pcas_out below VDD - Vth while the start-up holds pg low, so the cascodes never cut off.
xmpc sc pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=14 ad=1.25 as=1.25 pd=6 ps=6
xmcc pcas_out pcas_out sc sc sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=4 ad=1.25 as=1.25 pd=6 ps=6
xrp1 pcas_out rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrp2 rp1 pcas VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrp3 pcas rp3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrp4 rp3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* Output filter
* About 10 pF against the 135 kOhm of the output string, a pole near 120 kHz, so a 1 us supply edge that moves the
* output branch for about a microsecond reaches VREF reduced. It sits outside the loop, and on ntop rather than on
* VREF, so the trim tree does not slow the power-up.
xcf ntop VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Long nets to the core and the gates on pg
cwire_na na VSS 60f $ estimated wire load
cwire_nb nb VSS 60f $ estimated wire load
cwire_ntop ntop VSS 40f $ estimated wire load
cwire_pg pg VSS 80f $ estimated wire load
.ends hearef_sources
