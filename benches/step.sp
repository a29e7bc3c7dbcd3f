KAYLO load step 10 uA to 10 mA and back, 100 ns edges, 60 us at full load
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
ILOAD vout 0 PWL(0 10u 5u 10u 5.1u 10m 65.1u 10m 65.2u 10u 105.2u 10u)
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
save v(vout)
* The PWL corners set breakpoints, so the edges get small steps without a tight maximum. 100 ns
* gives the undershoot of a 20 ns run within 0.01 mV (tt) in a quarter of the time.
tran 5n 105.2u 0 100n
wrdata step_vout.txt v(vout)
.endc
.end
