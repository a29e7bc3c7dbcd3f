KAYLO buffer and adaptive bias, operating points and VG impedance

* SUPPLIES AND CELLS
VIN vin 0 {vdd}
XBUF vg vout vin 0 kaylo_buffer
XABL vg tail sense casc biasp vout ibias vin 0 kaylo_abl
XLIM vg sense casc biasp ibias vin 0 kaylo_ilim
IBIAS vin ibias 100n
RBIAS vin ibias 200meg
XBIAS ibias ibias 0 0 sg13_hv_nmos w=8u l=4u ng=2
VOUT vout 0 1.2
VTAIL tail 0 0.35

* VG DRIVE
* The inductor holds VG at the drive voltage for the DC sweep and opens above a few hertz,
* so the AC source sees the cells alone as an ideal OTA sink would.
VDRIVE drive 0 1.0
LDRIVE drive vg 1e9
IAC 0 vg dc 0 ac 1

.control
set units=degrees

* LOAD SWEEP
save v(vin) v(vg) v(vout) i(vout) i(vdrive) i(vtail)
* The device probes name the kit's inner instances, so after layout this bench needs --schematic.
save @n.xbuf.xmb.nsg13_hv_pmos[ids] @n.xbuf.xmb.nsg13_hv_pmos[gm] @n.xabl.xm9b.nsg13_hv_pmos[ids]
save @n.xabl.xm10s.nsg13_hv_nmos[vdss]
dc vdrive 0.1 2.1 1m
let iload = i(vout)
let isink = i(vdrive)
let itail = -i(vtail)
meas dc vg_10u find v(vg) when iload=10u
meas dc vg_1m find v(vg) when iload=1m
meas dc vg_10m find v(vg) when iload=10m
meas dc vg_15m find v(vg) when iload=15m
meas dc isink_10u find isink when iload=10u
meas dc isink_1m find isink when iload=1m
meas dc isink_10m find isink when iload=10m
meas dc isink_15m find isink when iload=15m
meas dc itail_10u find itail when iload=10u
meas dc itail_1m find itail when iload=1m
meas dc itail_10m find itail when iload=10m
meas dc itail_15m find itail when iload=15m
let sense_error = @n.xabl.xm9b.nsg13_hv_pmos[ids]/@n.xbuf.xmb.nsg13_hv_pmos[ids] - 1
meas dc m9b_over_mb_10u find sense_error when iload=10u
meas dc m9b_over_mb_1m find sense_error when iload=1m
meas dc m9b_over_mb_10m find sense_error when iload=10m
let mirror_error = 1000*@n.xabl.xm9b.nsg13_hv_pmos[ids]/iload - 1
meas dc m9b_over_load_10u find mirror_error when iload=10u
meas dc m9b_over_load_1m find mirror_error when iload=1m
meas dc m9b_over_load_10m find mirror_error when iload=10m
meas dc im9b_10u find @n.xabl.xm9b.nsg13_hv_pmos[ids] when iload=10u
meas dc gmb_device_10u find @n.xbuf.xmb.nsg13_hv_pmos[gm] when iload=10u
meas dc gmb_device_10m find @n.xbuf.xmb.nsg13_hv_pmos[gm] when iload=10m
let vin_v = v(vin)[0]
let vsd_mp = vin_v - 1.2
echo "vsd_mp = $&vsd_mp"

* Vectors stay with their plot, so the operating points carry on as variables.
set vin_v = $&vin_v
set vg_10u = $&vg_10u
set vg_10m = $&vg_10m
set isink_10u = $&isink_10u
set isink_10m = $&isink_10m
set im9b_10u = $&im9b_10u

* RG ALONE
* With VG 0.1 V above VIN every PMOS is off, so the drive current is that of RG.
let vrg = $vin_v + 0.1
alter vdrive dc = vrg
op
let rg_ohm = -0.1/i(vdrive)
let irg_10u = ($vin_v - $vg_10u)/rg_ohm
let imb_10u = $isink_10u - irg_10u
let irg_10m = ($vin_v - $vg_10m)/rg_ohm
let imb_10m = $isink_10m - irg_10m
echo "rg_ohm = $&rg_ohm"
echo "irg_10u = $&irg_10u"
echo "imb_10u = $&imb_10u"
echo "imb_10m = $&imb_10m"
let iq_cells_10u = $isink_10u + $im9b_10u
echo "iq_cells_10u = $&iq_cells_10u"
set rg_ohm = $&rg_ohm

* LEAKAGE
alter vdrive dc = $vin_v
op
let leak_mp = i(vout)
echo "leak_mp = $&leak_mp"

* VG IMPEDANCE AT 10 UA
alter vdrive dc = $vg_10u
ac dec 20 10 100meg
let yg = 1/v(vg)
let gg = real(yg)
let cg = imag(yg)/(2*pi*frequency)
let zph = cph(v(vg))
meas ac gg_10u find gg at=100
meas ac cg_10u find cg at=1k
meas ac vg_pole_10u_hz when zph=-45
let rg_10u = 1/gg_10u
let gmb_10u = gg_10u - 1/$rg_ohm
echo "rg_10u = $&rg_10u"
echo "gmb_10u = $&gmb_10u"

* VG IMPEDANCE AND ABL FILTER AT 10 MA
alter vdrive dc = $vg_10m
ac dec 20 10 100meg
let yg = 1/v(vg)
let gg = real(yg)
let cg = imag(yg)/(2*pi*frequency)
let zph = cph(v(vg))
let abl = db(i(vtail)/i(vout))
meas ac gg_10m find gg at=100
meas ac cg_10m find cg at=100k
meas ac vg_pole_10m_hz when zph=-45
meas ac abl_gain_10m_db find abl at=10
let abl_gain_3db = abl_gain_10m_db - 3
meas ac abl_corner_hz when abl=abl_gain_3db
let rg_10m = 1/gg_10m
let gmb_10m = gg_10m - 1/$rg_ohm
let gmb_pole_10m_hz = gmb_10m/(2*pi*cg_10m)
echo "rg_10m = $&rg_10m"
echo "gmb_10m = $&gmb_10m"
echo "gmb_pole_10m_hz = $&gmb_pole_10m_hz"

* ABL SINK AGAINST ITS DRAIN VOLTAGE
dc vtail 0.05 0.6 0.01
let itail = -i(vtail)
meas dc m10_at_250mv find itail at=0.25
meas dc m10_at_450mv find itail at=0.45
meas dc m10_vdsat find @n.xabl.xm10s.nsg13_hv_nmos[vdss] at=0.25
let m10_sat = m10_at_250mv/m10_at_450mv
echo "m10_sat = $&m10_sat"

* DROPOUT
* VG is held at 0.35 V, the lowest the OTA sink can reach, and VOUT is swept up to VIN.
alter vdrive dc = 0.35
alter vtail dc = 0.35
let vout_low = $vin_v - 0.5
dc vout $&vout_low $vin_v 1m
let vsd = v(vin) - v(vout)
let iload = i(vout)
meas dc dropout_15m find vsd when iload=15m
meas dc i_at_250mv find iload when vsd=0.25
.endc

.end
