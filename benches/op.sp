KAYLO fresh operating points as an integrator's deck finds them
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp

* SIMULATOR OPTIONS
* None. benches/op_bench.py runs this deck on the sign-off netlist with the configuration's
* options taken out of the header, so ngspice's own method, tolerances and 10 us transient
* fallback apply, and no rshunt.

VIN vin 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 10k
IBIAS vin ibias 100n

* CODE 16
VTRIM4 trim4 vin 0
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0

XLDO vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo
COUT vout vout_esr 1u
RESR vout_esr 0 10m
.param rload = 120k
RLOAD vout 0 {rload}

.control
* Each load is a new circuit from the parsed deck, so every operating point starts from scratch.
* After a reset, ngspice can fall back to its transient without a note in the log, so the current
* in the output capacitor is printed too: at a true DC solution it carries none.
echo "op run 10u"
op
let vout_10u = v(vout)
let icout_10u = 1e8 * v(vout_esr)
echo "vout_10u_v = $&vout_10u"
echo "icout_10u_ua = $&icout_10u"

alterparam rload = 1.2k
reset
echo "op run 1m"
op
let vout_1m = v(vout)
let icout_1m = 1e8 * v(vout_esr)
echo "vout_1m_v = $&vout_1m"
echo "icout_1m_ua = $&icout_1m"

alterparam rload = 120
reset
echo "op run 10m"
op
let vout_10m = v(vout)
let icout_10m = 1e8 * v(vout_esr)
echo "vout_10m_v = $&vout_10m"
echo "icout_10m_ua = $&icout_10m"
.endc
.end
