.subckt kaylo VIN VOUT GND VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* The OUT and VG ports share the net VG, and TAIL and ADAPT share TAIL. These are the two straps.
XCORE VREF FB VG VG TAIL TAIL VOUT_CORE IBIAS VIN GND kaylo_core
XDIV VOUT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VIN GND kaylo_divider

* ESTIMATED WIRE LOADS
* Plain R and C, estimates from the floorplan until the core is extracted.
* The divider senses VOUT at the pin, so the pass-device bus drop is inside the loop.
RW_VOUT VOUT_CORE VOUT 0.2
CW_VG VG GND 60f
CW_FB FB GND 20f
CW_TAIL TAIL GND 15f
CW_VOUT VOUT GND 200f
.ends kaylo
