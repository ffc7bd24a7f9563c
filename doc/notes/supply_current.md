# Supply current and the width bins of the kit

The first release drew 32.4 uA at typical, 3.3 V, 27 C, and 39.98 uA at ff, 125 C, 5.5 V, against the specification's 40 uA. We aim for 28 uA at typical.

## Where it went

An operating point after a power-up at typical gave 12.1 uA in the three core branches, 1 uA in the pcas branch, 2.2 uA in the amplifier's Vgs/R bias, 4.3 uA of tail, 2.6 uA of sink bias, 4.4 uA in the second stage, 0.5 uA in each of four small bias copies, 0.8 uA in the start-up's sense copy and 0.8 uA in its always-on pull-up. The last two grow with VDD: the pull-up has VSS on its gate, and once released the sense copy runs in triode into its 4 MOhm.

## Changes

- The Vgs/R bias, the sink bias, the pcas branch and the ready replica run at half or an eighth of their current, each diode narrowed with its current so that the copies keep their density.
- The start-up's pull-up is a chain of six long PMOS devices, with a chain of two beside it that only conducts while startb is low. Release sees the same pull-up as before, and a third of it stays afterwards.
- The sense copy works into 8 MOhm once released, not 4 MOhm.
- The wider NMOS pair of the Vgs/R bias (for headroom at 2.7 V) lowered the bias to about 0.48 uA and every amplifier current with it.

`signoff sim signoff/hearef.toml power_on --corner tt` gave 29.04 uA after the first three changes, 28.58 uA with the sense copy and a 1/16 clamp replica, and 26.3 uA with the wider bias pair.

## The failure on the way

Halving the clamp's reference diode as well (W = 1 um instead of 2 um, at half the current) left the reference at ss, -40 C in a partial state after power-up, with VREF near 0.95 V and the clamp oscillating at about 2 MHz against the first stage. The kit's NMOS models are binned by width, so a 1 um diode does not mirror into a 1.6 um copy in the ratio of their widths, and the clamp's threshold moved above the second stage's own current. The diode went back to 2 um. A mirror's ratio across width bins is therefore checked by simulation at every corner, not taken from the widths.
