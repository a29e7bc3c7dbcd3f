KAYLO regulation at the middle trim code, 10 uA to 10 mA
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.param load_decade = 0
.include benches/load.inc

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
dc VLOAD 0 3 1
wrdata reg_vout.txt v(vout)
let vout_light = v(vout)[0]
let vout_mid = v(vout)[2]
let vout_full = v(vout)[3]
let vg_full = v(xdut.vg)[3]

let err_light = abs(vout_light - 1.2)
let err_mid = abs(vout_mid - 1.2)
let err_full = abs(vout_full - 1.2)
compose errors values err_light err_mid err_full
let vout_err_mv = 1000 * vecmax(errors)
let load_reg_mv = 1000 * (vout_full - vout_light)
echo "vout_10u_v = $&vout_light"
echo "vout_1m_v = $&vout_mid"
echo "vout_10m_v = $&vout_full"
echo "load_reg_mv = $&load_reg_mv"
echo "vg_10m_v = $&vg_full"
echo "vout_err_mv = $&vout_err_mv"
.endc
.end
