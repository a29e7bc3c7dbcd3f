KAYLO load step, test copy with a number cut short
ILOAD vout 0 PWL(0 10u 5u 10u 5.1u 10m 65.1u 10m 65.2u 10u 105.2u)
.end
