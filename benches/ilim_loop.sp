KAYLO current-limit loop with VOUT shorted, opened between ADAPT and TAIL
.include cells/kaylo_inv.sp
.include cells/kaylo_tgate.sp
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include benches/fixture.inc

VSUP vin 0 {vdd}

* REGULATOR, AS IN KAYLO, WITH THE TAIL STRAP OPEN
XCORE vref fb vg vg tail tail_abl vout_core ibias vin 0 kaylo_core
XDIV vout fb trim0 trim1 trim2 trim3 trim4 vin 0 kaylo_divider
RW_VOUT vout_core vout 0.2
CW_FB fb 0 20f
CW_VOUT vout 0 200f

* SHORT, AS IN THE SHORT BENCH
RSHORT vout vshort 0.1
VSHORT vshort 0 dc 0

* BREAK
* With VOUT shorted the OTA is railed and the main loop has no gain. The limit reaches the OTA
* only through the sense node and M10 into TAIL, the adaptive loop's own path, so the tail strap
* carries the whole of the limit's loop. A break that kept the limit apart from the adaptive copy
* would leave that latching loop (its return exceeds one in a short) inside the plant, where a
* Bode margin says nothing.
* Both injections are made, as at VG in the stab bench. In today's latch TAIL sits at 79 mV with
* M10 in triode, and the current injection alone reads +3.8 at tt where both give -0.004.
VPROBE_TAIL tail tail_abl dc 0 ac 0
IPROBE_TAIL 0 tail dc 0 ac 0

.control
* A failed operating point falls back to a 2 ms transient with the sources ramped over 200 us.
optran 1 1 1 1u 2m 200u
option keepopinfo
set wr_singlescale
set wr_vecnames

alter VPROBE_TAIL ac = 1
ac dec 15 1 100meg
wrdata ilim_loop_voltage.txt v(tail_abl) v(tail)
let vout_op = op1.v(vout)
let i_short = op1.i(VSHORT)
print vout_op i_short > ilim_loop_op.txt
alter VPROBE_TAIL ac = 0

alter IPROBE_TAIL ac = 1
ac dec 15 1 100meg
wrdata ilim_loop_current.txt i(VPROBE_TAIL)
.endc
.end
