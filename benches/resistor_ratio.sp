* Hearef resistor array: R2/R1 at tap8 with equal currents in R1 and R2

.include ../cells/hearef_resistors.spice

.param vdd=3.3
.param branch=4u

* Supply and branch currents
vsupply vdd 0 {vdd}
ir1 vdd nb {branch}
ir2 vdd ntop {branch}

* Bottom ends near V_EB, so that the bodies sit where they do in the core
vq2 nq2 0 0.7
vq3 nq3 0 0.7

xdut nb nq2 ntop tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ nq3 0 hearef_resistors

.control
op
let source_current = @ir1[dc]
let r1_current = i(vq2)
let r2_current = i(vq3)
let r1_v = v(nb) - v(nq2)
let r2_v = v(tap8) - v(nq3)
let head_v = v(ntop) - v(nq3)

* Operating point check
let r1_error = abs(r1_current / source_current - 1)
let r2_error = abs(r2_current / source_current - 1)
let r1_kohm = r1_v / r1_current / 1e3
let r2_kohm = r2_v / r2_current / 1e3
if (r1_error < 1e-3) & (r2_error < 1e-3) & (r1_kohm > 5) & (r1_kohm < 50) & (r2_kohm > 50) & (r2_kohm < 500) & (head_v > r2_v) & (v(ntop) < v(vdd) - 1)
  let ratio = r2_v / r1_v
  echo "ratio = $&ratio"
else
  echo "the strings do not carry the branch current: R1 $&r1_kohm kOhm at $&r1_current A, R2 $&r2_kohm kOhm at $&r2_current A"
end
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
.endc
.end
