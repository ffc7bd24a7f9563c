* Clean case: a small hierarchy in the style of the cells that must give no finding
.subckt hearef_divider VDD VSS MID
xrtop VDD MID VSS sky130_fd_pr__res_high_po w = 1.41 l = 40
xrbot MID VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ lower leg
.ends
