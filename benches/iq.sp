KAYLO quiescent current at 10 uA load, from a transient
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

* The load is a resistor, so the run can start from a dead supply.
.include benches/ramp.inc
RLOAD vout 0 120k
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
save v(vout) i(VSUP)
tran 1u 3m 0 2u
meas tran iin_avg avg i(VSUP) from=2.5m to=3m
meas tran vout_avg avg v(vout) from=2.5m to=3m
let iload_avg = vout_avg / 120k
let iq_ua = 1e6 * (-iin_avg - iload_avg)
echo "vout_v = $&vout_avg"
echo "iq_ua = $&iq_ua"
.endc
.end
