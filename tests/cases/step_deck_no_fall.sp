KAYLO load step, test copy with no falling edge
ILOAD vout 0 PWL(0 10u 5u 10u 5.1u 10m 105.2u 10m)
.end
