# Kit traps met while sizing

A sizing deck with the global .params wp, lp, wn and ln broke the kit's MOS model expressions with "Undefined parameter [swx_nrds]", and a single .param wpm did not. Which of the four names collides was not isolated (ln is also ngspice's log function), so benches use none of them.

pfet_g5v0d10v5 and nfet_g5v0d10v5 have no model bin above L = 20.2 um, and ngspice then stops with "could not find a valid modelname". Weak devices longer than that are two devices in series (the start-up pull-up).

The mult of pnp_05v5_W3p40L3p40 is read only by its mismatch terms, so eight Q2 devices are eight instances.
