* hearef_pnp: exp(dV_EB / phiT) of Q1 against the eight Q2 in parallel, at equal currents

.param vdd=3.3

* We bias at 1 uA, a quarter of the core's current, where the ratio is lowest and flattest across the
* corners. High injection raises it above this, and recombination current below.
.param bias=1u

vsupply supply 0 {vdd}
rsupply supply feed 1
iq1 feed na {bias}
iq2 feed nq2 {bias}
iq3 feed nq3 {bias}
xdut na nq2 nq3 VSS hearef_pnp
vground VSS 0 0

* Thermal voltage at the run's temperature
bthermal thermal 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
op
let veb_q1 = v(na)
let veb_q2 = v(nq2)
let veb_q3 = v(nq3)
let phit = v(thermal)
let forward = (veb_q1 gt 0.3) & (veb_q1 lt 1.0) & (veb_q2 gt 0.3) & (veb_q2 lt 1.0) & (veb_q3 gt 0.3) & (veb_q3 lt 1.0)
if forward
  let ratio = exp((veb_q1 - veb_q2) / phit)
  echo "ratio = $&ratio"
else
  echo "not forward biased: V_EB $&veb_q1 V at na, $&veb_q2 V at nq2, $&veb_q3 V at nq3"
end
.endc
.end
