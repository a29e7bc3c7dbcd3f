KAYLO output current limit, load raised beyond 10 mA, then VOUT held at ground
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.param load_decade = 3
.include benches/load.inc

* SHORT
* Open for the load sweep. Closed, 1 mOhm holds VOUT within a fraction of a millivolt of ground.
RSHORT vout vshort 1g
VSHORT vshort 0 dc 0

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
save v(vout) @bload[i] i(VSHORT)

* LOAD SWEEP
* From the regulated 10 mA point up to 400 mA in steps of 1.2 %. Past the limit the sink gives
* way near 0.4 V, so every point keeps a solution.
dc VLOAD 3 4.6 0.005
wrdata ilim_sweep.txt v(vout) @bload[i]

* SHORT
alter RSHORT = 1m
op
let vout_short = v(vout)
let i_short = i(VSHORT)
print vout_short i_short > ilim_short.txt
.endc
.end
