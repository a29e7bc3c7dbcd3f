KAYLO loop gain with both loops closed, opened between OUT and VG
.include cells/kaylo_inv.sp
.include cells/kaylo_tgate.sp
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
.param load_decade = {log10(iload / 10u)}
.include benches/load.inc

* REGULATOR, AS IN KAYLO, WITH BOTH STRAPS OPEN
* VPROBE_VG takes the place of the strap from OUT to VG, VPROBE_TAIL that from ADAPT to TAIL.
XCORE vref fb vg_ota vg tail tail_abl vout_core ibias vin 0 kaylo_core
XDIV vout fb trim0 trim1 trim2 trim3 trim4 vin 0 kaylo_divider
RW_VOUT vout_core vout 0.2
CW_FB fb 0 20f
CW_VOUT vout 0 200f

VPROBE_VG vg vg_ota dc 0 ac 0
IPROBE_VG 0 vg dc 0 ac 0
VPROBE_TAIL tail tail_abl dc 0
IPROBE_TAIL 0 tail dc 0 ac 0

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
option keepopinfo
set wr_singlescale
set wr_vecnames

* MAIN LOOP
alter VPROBE_VG ac = 1
ac dec 15 1 100meg
wrdata stab_vg_voltage.txt v(vg_ota) v(vg)
let vout_op = op1.v(vout)
print vout_op > stab_op.txt
echo "vg_v = $&op1.v(vg)"
alter VPROBE_VG ac = 0
alter IPROBE_VG ac = 1
ac dec 15 1 100meg
wrdata stab_vg_current.txt i(VPROBE_VG)
alter IPROBE_VG ac = 0

* ADAPTIVE LOOP
* Taken with the main loop closed, so every run solves the same operating point. Near the
* crossover that differs from the adaptive loop alone by 1 / |1 + T|, within 0.8 to 1.4 for
* margins of 45 to 80 deg. M10's drain is a current source against the low impedance of the
* OTA tail, so the current injection alone gives the return ratio.
alter IPROBE_TAIL ac = 1
ac dec 15 1 100meg
wrdata stab_tail_current.txt i(VPROBE_TAIL)
.endc
.end
