* SUPPLY RAMP
* 0 to {vdd} in 100 us with a corner every 1 us. The corners bound the time step on the ramp,
* since with 2 us steps the start-up stopped with 'timestep too small' at VREF near VIN = 0.5 V
* (ff, -20 C, 2.0 V). After the ramp the step is free again.
VSUP vin 0 dc {vdd} PWL(
+ 0u {0*vdd/100} 1u {1*vdd/100} 2u {2*vdd/100} 3u {3*vdd/100} 4u {4*vdd/100} 5u {5*vdd/100} 6u {6*vdd/100} 7u {7*vdd/100} 8u {8*vdd/100} 9u {9*vdd/100}
+ 10u {10*vdd/100} 11u {11*vdd/100} 12u {12*vdd/100} 13u {13*vdd/100} 14u {14*vdd/100} 15u {15*vdd/100} 16u {16*vdd/100} 17u {17*vdd/100} 18u {18*vdd/100} 19u {19*vdd/100}
+ 20u {20*vdd/100} 21u {21*vdd/100} 22u {22*vdd/100} 23u {23*vdd/100} 24u {24*vdd/100} 25u {25*vdd/100} 26u {26*vdd/100} 27u {27*vdd/100} 28u {28*vdd/100} 29u {29*vdd/100}
+ 30u {30*vdd/100} 31u {31*vdd/100} 32u {32*vdd/100} 33u {33*vdd/100} 34u {34*vdd/100} 35u {35*vdd/100} 36u {36*vdd/100} 37u {37*vdd/100} 38u {38*vdd/100} 39u {39*vdd/100}
+ 40u {40*vdd/100} 41u {41*vdd/100} 42u {42*vdd/100} 43u {43*vdd/100} 44u {44*vdd/100} 45u {45*vdd/100} 46u {46*vdd/100} 47u {47*vdd/100} 48u {48*vdd/100} 49u {49*vdd/100}
+ 50u {50*vdd/100} 51u {51*vdd/100} 52u {52*vdd/100} 53u {53*vdd/100} 54u {54*vdd/100} 55u {55*vdd/100} 56u {56*vdd/100} 57u {57*vdd/100} 58u {58*vdd/100} 59u {59*vdd/100}
+ 60u {60*vdd/100} 61u {61*vdd/100} 62u {62*vdd/100} 63u {63*vdd/100} 64u {64*vdd/100} 65u {65*vdd/100} 66u {66*vdd/100} 67u {67*vdd/100} 68u {68*vdd/100} 69u {69*vdd/100}
+ 70u {70*vdd/100} 71u {71*vdd/100} 72u {72*vdd/100} 73u {73*vdd/100} 74u {74*vdd/100} 75u {75*vdd/100} 76u {76*vdd/100} 77u {77*vdd/100} 78u {78*vdd/100} 79u {79*vdd/100}
+ 80u {80*vdd/100} 81u {81*vdd/100} 82u {82*vdd/100} 83u {83*vdd/100} 84u {84*vdd/100} 85u {85*vdd/100} 86u {86*vdd/100} 87u {87*vdd/100} 88u {88*vdd/100} 89u {89*vdd/100}
+ 90u {90*vdd/100} 91u {91*vdd/100} 92u {92*vdd/100} 93u {93*vdd/100} 94u {94*vdd/100} 95u {95*vdd/100} 96u {96*vdd/100} 97u {97*vdd/100} 98u {98*vdd/100} 99u {99*vdd/100}
+ 100u {100*vdd/100}
+ )
