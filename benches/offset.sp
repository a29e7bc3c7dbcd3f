KAYLO error amplifier input offset in the closed loop at 1 mA
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
.param load_decade = 2
.include benches/load.inc
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
op
let vout_op = v(vout)
print vout_op > op_vout.txt
let vos_mv = 1000 * (v(xdut.fb) - v(vref))
echo "vos_mv = $&vos_mv"
.endc
.end
