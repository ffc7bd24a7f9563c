* hearef: trimmed bandgap reference

.subckt hearef VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 EN
xcore na nb ntop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 VSS hearef_core
xsources VDD VSS pg pcas na nb ntop hearef_sources
xamp VDD VSS na nb pg startb ready enable enable_b hearef_amp
xstartup VDD VSS pg pcas startb ready EN enable enable_b hearef_startup
xtrim VDD VSS tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 TRIM0 TRIM1 TRIM2 TRIM3 VREF enable_b hearef_trim
.ends hearef
