* Hearef leaves and parents, and the next stage that loads VREF

.include ../cells/hearef.spice
.include ../cells/hearef_core.spice
.include ../cells/hearef_amp.spice
.include ../cells/hearef_pnp.spice
.include ../cells/hearef_resistors.spice
.include ../cells/hearef_amp_pair.spice
.include ../cells/hearef_amp_stage.spice
.include ../cells/hearef_sources.spice
.include ../cells/hearef_startup.spice
.include ../cells/hearef_trim.spice
.include next_stage.spice
