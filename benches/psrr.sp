KAYLO supply rejection at 10 uA load
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 dc {vdd} ac 1
.param load_decade = 0
.include benches/load.inc
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
option keepopinfo
set wr_singlescale
set wr_vecnames
ac dec 10 10 10meg
let vout_op = op1.v(vout)
print vout_op > op_vout.txt
wrdata psrr_ac.txt v(vout) v(vin)
.endc
.end
