* Deliberate broken case, must raise port-open: xbleed leaves port BOT of hearef_bleed on vref_tap, which nothing else touches
.subckt hearef_bleed TOP BOT SUB
xr TOP BOT SUB sky130_fd_pr__res_high_po w=1.41 l=80
.ends hearef_bleed
