.subckt kaylo VIN VOUT GND VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* The OUT and VG ports share the net VG, and TAIL and ADAPT share TAIL. These are the two straps.
XCORE VREF FB VG VG TAIL TAIL VOUT_CORE IBIAS VIN GND kaylo_core
XDIV VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VIN GND kaylo_divider

* ESTIMATED WIRE LOADS
* Nets outside the drawn core only; VG and TAIL are extracted with it.
* The divider senses VOUT at the pin, so the pass-device bus drop is inside the loop.
RW_VOUT VOUT_CORE VOUT 0.2
CW_FB FB GND 20f
CW_VOUT VOUT GND 200f
.ends kaylo
