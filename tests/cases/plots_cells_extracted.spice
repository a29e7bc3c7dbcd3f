* The cells of bench reg
* kaylo_core, extracted by the project
* kaylo_core
.subckt kaylo_core INP INN OUT VG TAIL ADAPT VOUT IBIAS VIN GND
.ends
