KAYLO output noise at 1 mA, 10 Hz to 100 kHz
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}
.param load_decade = 2
.include benches/load.inc
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
print vout_op > op_vout.txt
alter VREF_SRC ac = 1
noise v(vout) VREF_SRC dec 20 10 100k
setplot noise2
print onoise_total > noise_total.txt
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
