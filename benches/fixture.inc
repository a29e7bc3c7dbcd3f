* TRIM CODE
.param code = 16
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16)}

* REFERENCE AND BIAS
* The bias current is a parameter so that a run can move it (signoff sim ... --at ibias=80n,120n).
.param ibias = 100n
VREF_SRC vref_src 0 {vref}
RREF vref_src vref 10k
IBIAS vin ibias {ibias}
RBIAS vin ibias 200meg

* TRIM PINS
* The code bits follow VIN, as static CMOS levels from the host would.
ETRIM0 trim0_src 0 vin 0 {b0}
ETRIM1 trim1_src 0 vin 0 {b1}
ETRIM2 trim2_src 0 vin 0 {b2}
ETRIM3 trim3_src 0 vin 0 {b3}
ETRIM4 trim4_src 0 vin 0 {b4}
RTRIM0 trim0_src trim0 10k
RTRIM1 trim1_src trim1 10k
RTRIM2 trim2_src trim2 10k
RTRIM3 trim3_src trim3 10k
RTRIM4 trim4_src trim4 10k

* OUTPUT CAPACITOR, OFF CHIP
COUT vout vout_esr 1u
RESR vout_esr 0 10m
