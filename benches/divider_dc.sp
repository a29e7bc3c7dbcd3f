KAYLO divider DC: tap ratio, string current, tree resistance, logic current and gain from VOUT to FB
.include cells/kaylo_divider.sp
* Ratio errors are in ppm, so the tolerances are far tighter than the regulator benches need.
.options reltol=1e-6
.param code=16 ifb=0

* SUPPLIES AND LOAD
VVIN VIN 0 {vdd}
VVOUT VOUT 0 dc 1.2 ac 1
CFB FB 0 0.65p  ; the OTA gate, as CFF counts it
IFB 0 FB {ifb}

* TRIM DRIVE FROM VIN OR GND THROUGH 10 KOHM
E0 D0 0 VIN 0 {floor(code/1) - 2*floor(code/2)}
E1 D1 0 VIN 0 {floor(code/2) - 2*floor(code/4)}
E2 D2 0 VIN 0 {floor(code/4) - 2*floor(code/8)}
E3 D3 0 VIN 0 {floor(code/8) - 2*floor(code/16)}
E4 D4 0 VIN 0 {floor(code/16) - 2*floor(code/32)}
R0 D0 TRIM0 10k
R1 D1 TRIM1 10k
R2 D2 TRIM2 10k
R3 D3 TRIM3 10k
R4 D4 TRIM4 10k

XDUT VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VIN 0 kaylo_divider

.control
* A failed DC solution must stop the run: the transient fallback gives figures that look right and are not.
optran 1 1 1 0 0 0

foreach c 0 16 31
  alterparam code=$c
  alterparam ifb=0
  reset
  op
  rusage all
  let ratio = v(fb)/v(vout)
  let table = 0.75/(1 + 0.002*($c - 16))
  let error_ppm = 1e6*(ratio/table - 1)
  let vout_error_mv = 1e3*(0.9/ratio - 0.9/table)
  let string_ua = -1e6*i(vvout)
  let logic_na = -1e9*i(vvin)
  let drop = v(xdut.tap$c) - v(fb)
  let rth = 1.2/(-i(vvout))*table*(1 - table)
  set drop0 = "$&drop"
  set rth0 = "$&rth"
  set table0 = "$&table"
  echo "ratio_c$c = $&ratio"
  echo "ratio_error_ppm_c$c = $&error_ppm"
  echo "vout_error_mv_c$c = $&vout_error_mv"
  echo "string_current_ua_c$c = $&string_ua"
  echo "logic_current_na_c$c = $&logic_na"

* Tree resistance from 10 nA forced into FB; the FB leakage follows from the drop without it.
  alterparam ifb=10n
  reset
  op
  let ron = (v(fb) - v(xdut.tap$c) + $drop0)/10n
  let ron_kohm = 1e-3*ron
  let leak_vout_mv = 1e3*$drop0*(1 + $rth0/ron)/$table0
  echo "ron_kohm_c$c = $&ron_kohm"
  echo "leak_vout_mv_c$c = $&leak_vout_mv"
end

* GAIN FROM VOUT TO FB AT CODE 16
* CFF must hold it at the tap ratio through the loop crossover, or FB gains a pole there.
alterparam code=16
alterparam ifb=0
reset
foreach f 300k 1meg
  ac lin 1 $f $f
  let gain = mag(v(fb))/0.75
  let phase = 180/pi*ph(v(fb))
  echo "ac_gain_$f = $&gain"
  echo "ac_phase_deg_$f = $&phase"
end
.endc
.end
