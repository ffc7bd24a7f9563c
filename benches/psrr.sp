* Hearef PSRR: small signal on the supply, VREF at code 0000

.include hearef_cells.spice

.param vdd=3.3

* Supply through 1 Ohm
vsupply supply 0 dc {vdd} ac 1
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

.control
op
let current_ua = i(vmeter) * 1e6
let vref_op = v(vref)
let det_op = v(xdut.xstartup.det)

* A zero-current state also solves the operating point, so it is checked first.
if (current_ua > 10) & (vref_op > 1.0) & (vref_op < 1.5) & (det_op < 0.5)
  ac dec 20 10 10meg
  let rejection_db = -db(v(vref))
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rejection_db
  meas ac psrr_1k_db find rejection_db at=1k
  meas ac psrr_100k_db find rejection_db at=100k
  meas ac psrr_worst_db min rejection_db from=10 to=1meg
else
  echo "hearef is not in its working state: current $&current_ua uA, VREF $&vref_op V, start-up gate $&det_op V"
end
.endc
.end
