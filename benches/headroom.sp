KAYLO headroom of the tail sinks at 10 mA
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
.param load_decade = 3
.include benches/load.inc
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
* The device probes name the schematic's instances, so this bench stays with the block benches.
op
let vout_op = v(vout)
print vout_op > op_vout.txt
let vtail = v(xdut.tail)
let vdss_m10s = @n.xdut.xcore.xabl.xm10s.nsg13_hv_nmos[vdss]
let vdss_m10f = @n.xdut.xcore.xabl.xm10f.nsg13_hv_nmos[vdss]
let vdss_mt = @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[vdss]
let itail = @n.xdut.xcore.xabl.xm10s.nsg13_hv_nmos[ids] + @n.xdut.xcore.xabl.xm10f.nsg13_hv_nmos[ids] + @n.xdut.xcore.xota.xmt.nsg13_hv_nmos[ids]
let margin_m10s_mv = 1e3 * (vtail - vdss_m10s)
let margin_m10f_mv = 1e3 * (vtail - vdss_m10f)
let margin_mt_mv = 1e3 * (vtail - vdss_mt)
let vtail_mv = 1e3 * vtail
let itail_ua = 1e6 * itail
echo "vtail_mv = $&vtail_mv"
echo "itail_ua = $&itail_ua"
echo "margin_m10s_mv = $&margin_m10s_mv"
echo "margin_m10f_mv = $&margin_m10f_mv"
echo "margin_mt_mv = $&margin_mt_mv"
.endc
.end
