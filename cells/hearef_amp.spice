* hearef_amp: two-stage Miller error amplifier

.subckt hearef_amp VDD VSS inn inp out startb ready enable enable_b
xpair VDD VSS inn inp tail fa fb nbias mir out1 hearef_amp_pair
xstage VDD VSS inn out startb ready enable enable_b tail fa fb nbias mir out1 hearef_amp_stage
.ends hearef_amp
