KAYLO load step, test copy of the source lines
VSUP vin 0 1.8
ILOAD vout 0 PWL(0 10u 5u 10u 5.1u 10m 65.1u 10m 65.2u 10u 105.2u 10u)
.end
