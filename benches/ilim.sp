KAYLO output current limit, load raised beyond 10 mA, then VOUT pulled to ground
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

* LOAD
* As in benches/load.inc, VLOAD counts decades above 10 uA, but the sink is an ideal current sink
* only while VOUT stays above 1.1 V and a conductance below, drawing the set current at 1.1 V.
* The onset lies far above that and the 10 % fall below it. An ideal sink past the limit has no
* solution until it gives way, so the sweep jumped from regulation to about 0.4 V and ngspice
* took a fresh operating point there (a 2 ms transient, most of a run); the conductance walks
* down the limited output, fold-back and all, from one point to the next.
.param load_decade = 3
.param load_knee = 1.1
VLOAD load_decade 0 dc {load_decade}
BLOAD vout 0 I = 10u * pwr(10, v(load_decade)) * min(1, v(vout) / load_knee)

* SHORT
* A conductance from VOUT to ground, open (no current at all) while the load sweep runs and then
* rising half a decade a step from 100 uS to 1 kS (1 mOhm), which holds VOUT within a fraction
* of a millivolt of ground. The short is reached from the limited point of the same sweep, as a
* fresh operating point with VOUT at ground cost more than the whole sweep.
.param short_from = 3.7
BSHORT vout vshort I = v(load_decade) < short_from ? 0 : v(vout, vshort) * pwr(10, min(3, -4 + 100 * (v(load_decade) - short_from)))
VSHORT vshort 0 dc 0

.control
* A failed operating point falls back to a 2 ms transient, long enough for the output to settle.
optran 1 1 1 1u 2m 0
* gmin stepping fails at the first point of every run seen and cost about 3 s of CPU before
* source stepping found it, so the first point goes to source stepping at once.
option gminsteps=0
set wr_singlescale
set wr_vecnames
save v(vout) @bload[i] i(VSHORT)

* LOAD SWEEP, THEN THE SHORT
* From two steps below 10 mA, so that the 10 mA point is reached from its neighbour and not
* from the sweep's first operating point, up to 50 mA in steps of 1.2 %, which resolve the
* onset and the fall. Steps of 4.7 % cost more, not less: ngspice fell back to stepping at the
* fall. Above 50 mA (the decade short_from) the short closes.
dc VLOAD 2.99 3.78 0.005
wrdata ilim_sweep.txt v(vout) @bload[i] i(VSHORT)
let last = length(v(vout)) - 1
let vout_short = v(vout)[last]
let i_short = i(VSHORT)[last]
print vout_short i_short > ilim_short.txt
.endc
.end
