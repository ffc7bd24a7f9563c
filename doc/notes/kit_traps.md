# Kit traps met while sizing

A global .param named wn, ln, wp or lp breaks the kit's MOS model expressions with "Undefined parameter [swx_nrds]". Benches use other names.

pfet_g5v0d10v5 and nfet_g5v0d10v5 have no model bin above L = 20.2 um, and ngspice then stops with "could not find a valid modelname". Weak devices longer than that are two devices in series (the start-up pull-up).

The mult of pnp_05v5_W3p40L3p40 is read only by its mismatch terms, so eight Q2 devices are eight instances.
