KAYLO dropout, supply from 1.5 V down to 1.1 V at 10 uA and 10 mA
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
save v(vout) i(VSUP) @bload[i]

* Each sweep starts at 1.5 V, where the loop regulates, and walks down, so every lower supply
* starts from the point above it. The peak of the input current at tt stays within 1 % of its top
* over 20 mV at 10 uA and 23 mV at 10 mA, so the 5 mV step keeps it: a 0.5 mV step moved the worst
* current by 0.007 % and 0.019 %.
alter VLOAD dc = 0
dc VSUP 1.5 1.1 -5m
wrdata dropout_light.txt v(vout) i(VSUP) @bload[i]

alter VLOAD dc = 3
dc VSUP 1.5 1.1 -5m
wrdata dropout_full.txt v(vout) i(VSUP) @bload[i]
.endc
.end
