* Hearef output: resistance at VREF from a 10 nA test current each way, and VREF against tap8 with none

.include hearef_cells.spice

.param vdd=3.3 itest=10n

* Supply ramp through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd_sense 1
vmeter vdd_sense vdd_pin 0

* Code 0000 through 1 kOhm
vtrim trim_drive 0 0
rtrim0 trim_drive trim0 1k
rtrim1 trim_drive trim1 1k
rtrim2 trim_drive trim2 1k
rtrim3 trim_drive trim3 1k

* EN held high through 1 kOhm, fed ahead of the meter
ren supply en 1k

xdut vdd_pin 0 vref trim0 trim1 trim2 trim3 en hearef
xload vref supply 0 hearef_next_stage

* Test current
* None until 150 us, then {itest} into VREF until 300 us, then {itest} out of VREF until 450 us.
itest 0 vref pwl(0 0 150u 0 151u {itest} 300u {itest} 301u {-itest})

* The test current, read back by the control section
vitest itest_value 0 {itest}

.control
save v(vref) v(xdut.tap8) i(vmeter) v(xdut.xstartup.det) v(itest_value)
tran 50n 450u
set wr_singlescale
set wr_vecnames
wrdata output.txt v(vref) v(xdut.tap8)

* Settled levels with no test current, sourced and sunk. The tree's drop is averaged as one vector,
* because the two levels agree to a fraction of a microvolt.
let tree_drop = v(vref) - v(xdut.tap8)
meas tran vref_none avg v(vref) from=140u to=150u
meas tran drop_none avg tree_drop from=140u to=150u
meas tran current_none avg i(vmeter) from=140u to=150u
meas tran det_none avg v(xdut.xstartup.det) from=140u to=150u
meas tran vref_in avg v(vref) from=290u to=300u
meas tran drop_in avg tree_drop from=290u to=300u
meas tran vref_out avg v(vref) from=440u to=450u
meas tran drop_out avg tree_drop from=440u to=450u
meas tran det_end avg v(xdut.xstartup.det) from=440u to=450u

* The larger of the two directions, so a tree switch that conducts worse one way shows
let test_current = v(itest_value)[0]
let rout_in_kohm = (vref_in - vref_none) / test_current / 1e3
let rout_out_kohm = (vref_none - vref_out) / test_current / 1e3
let vref_rout_kohm = max(rout_in_kohm, rout_out_kohm)
let tree_kohm = (drop_in - drop_out) / (2 * test_current) / 1e3
let vref_offset_uv = drop_none * 1e6

* Leakage at VREF as a current drawn from the pin, read through the tree's own resistance
let vref_leak_na = -vref_offset_uv / tree_kohm

* A zero-current state also settles, and a test current can push the loop out of regulation, so both are checked first.
let current_ua = current_none * 1e6
if (current_ua > 10) & (vref_none > 1.0) & (vref_none < 1.5) & (det_none < 0.5) & (det_end < 0.5) & (rout_in_kohm > 0) & (rout_out_kohm > 0)
  echo "vref_v = $&vref_none"
  echo "vref_rout_kohm = $&vref_rout_kohm"
  echo "vref_rout_in_kohm = $&rout_in_kohm"
  echo "vref_rout_out_kohm = $&rout_out_kohm"
  echo "tree_kohm = $&tree_kohm"
  echo "vref_offset_uv = $&vref_offset_uv"
  echo "vref_leak_na = $&vref_leak_na"
else
  echo "hearef is not in its working state: current $&current_ua uA, VREF $&vref_none V, start-up gate $&det_none V then $&det_end V"
end
.endc
.end
