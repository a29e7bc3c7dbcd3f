KAYLO start-up from a 100 us supply ramp, light and full resistive load
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

* Resistive loads keep a valid state at VIN = 0, which an ideal sink would not.
.include benches/ramp.inc
.csparam vdd_deck = {vdd}
RLOAD vout 0 120k
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(VSUP)

* REGULATED POINTS
* Each is reached by walking the supply up from 1.45 V, which leaves two points at least when the
* corner's supply is 1.5 V. A fresh operating point at 2.0 V and light load failed every method
* at ff and -20 C, and the transient fallback then settles at the ramp's own start, VIN = 0.
dc VSUP 1.45 $&vdd_deck 0.05
let vout_op = v(vout)[length(v(vout)) - 1]
let vin_op = v(vin)[length(v(vin)) - 1]
print vout_op vin_op > startup_op_light.txt

* START-UP
tran 1u 2m 0 2u
wrdata startup_light.txt v(vout) i(VSUP)

alter RLOAD = 120
dc VSUP 1.45 $&vdd_deck 0.05
let vout_op = v(vout)[length(v(vout)) - 1]
let vin_op = v(vin)[length(v(vin)) - 1]
print vout_op vin_op > startup_op_full.txt
tran 1u 2m 0 2u
wrdata startup_full.txt v(vout) i(VSUP)
.endc
.end
