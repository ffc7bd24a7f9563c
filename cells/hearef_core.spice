* hearef_core: PNP array and resistor array

.subckt hearef_core na nb ntop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 VSS
xpnp na nq2 nq3 VSS hearef_pnp
xresistors nb nq2 ntop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 nq3 VSS hearef_resistors
.ends hearef_core
