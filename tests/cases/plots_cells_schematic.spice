* The cells of bench reg
.subckt kaylo_core INP INN OUT VG TAIL ADAPT VOUT IBIAS VIN GND
.ends
