KAYLO output short from 10 mA, 0.1 Ohm for 200 us, then released
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.param load_decade = 3
.include benches/load.inc

* BENCH SWITCH
* A conductance from VOUT to ground that rises from 10 nS to 10 S (0.1 Ohm) while VSWITCH goes
* from 0 to 1 V over 100 ns, evenly in log. ngspice's own switch, even with a smooth transition,
* stepped the output by 100 mV at one time point and drew a 315 mA spike from VIN through Mp.
VSWITCH switch 0 PWL(0 0 10u 0 10.1u 1 210.1u 1 210.2u 0)
BSHORT vout vshort I = v(vout, vshort) * pwr(10, 9 * v(switch) - 8)
VSHORT vshort 0 dc 0

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
save v(vout) i(VSHORT) i(VSUP) v(switch)
* The output must be back within 1 ms of the release, so the run goes on 1.05 ms after it.
* Steps of at most 20 ns gave the same currents as 200 ns at tt and a recovery 0.05 us shorter,
* at seven times the CPU time.
tran 10n 1.26m 0 200n
wrdata short_run.txt v(vout) i(VSHORT) i(VSUP) v(switch)
.endc
.end
