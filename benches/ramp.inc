* SUPPLY RAMP
* 0 to {vdd} in 100 us with a corner every 0.5 us. The corners bound the time step on the ramp,
* since with 2 us steps the start-up stopped with 'timestep too small' at VREF near VIN = 0.5 V
* (ff, -20 C, 2.0 V). After the ramp the step is free again.
VSUP vin 0 dc {vdd} PWL(
+ 0u {0*vdd/200} 0.5u {1*vdd/200} 1u {2*vdd/200} 1.5u {3*vdd/200} 2u {4*vdd/200} 2.5u {5*vdd/200} 3u {6*vdd/200} 3.5u {7*vdd/200}
+ 4u {8*vdd/200} 4.5u {9*vdd/200} 5u {10*vdd/200} 5.5u {11*vdd/200} 6u {12*vdd/200} 6.5u {13*vdd/200} 7u {14*vdd/200} 7.5u {15*vdd/200}
+ 8u {16*vdd/200} 8.5u {17*vdd/200} 9u {18*vdd/200} 9.5u {19*vdd/200} 10u {20*vdd/200} 10.5u {21*vdd/200} 11u {22*vdd/200} 11.5u {23*vdd/200}
+ 12u {24*vdd/200} 12.5u {25*vdd/200} 13u {26*vdd/200} 13.5u {27*vdd/200} 14u {28*vdd/200} 14.5u {29*vdd/200} 15u {30*vdd/200} 15.5u {31*vdd/200}
+ 16u {32*vdd/200} 16.5u {33*vdd/200} 17u {34*vdd/200} 17.5u {35*vdd/200} 18u {36*vdd/200} 18.5u {37*vdd/200} 19u {38*vdd/200} 19.5u {39*vdd/200}
+ 20u {40*vdd/200} 20.5u {41*vdd/200} 21u {42*vdd/200} 21.5u {43*vdd/200} 22u {44*vdd/200} 22.5u {45*vdd/200} 23u {46*vdd/200} 23.5u {47*vdd/200}
+ 24u {48*vdd/200} 24.5u {49*vdd/200} 25u {50*vdd/200} 25.5u {51*vdd/200} 26u {52*vdd/200} 26.5u {53*vdd/200} 27u {54*vdd/200} 27.5u {55*vdd/200}
+ 28u {56*vdd/200} 28.5u {57*vdd/200} 29u {58*vdd/200} 29.5u {59*vdd/200} 30u {60*vdd/200} 30.5u {61*vdd/200} 31u {62*vdd/200} 31.5u {63*vdd/200}
+ 32u {64*vdd/200} 32.5u {65*vdd/200} 33u {66*vdd/200} 33.5u {67*vdd/200} 34u {68*vdd/200} 34.5u {69*vdd/200} 35u {70*vdd/200} 35.5u {71*vdd/200}
+ 36u {72*vdd/200} 36.5u {73*vdd/200} 37u {74*vdd/200} 37.5u {75*vdd/200} 38u {76*vdd/200} 38.5u {77*vdd/200} 39u {78*vdd/200} 39.5u {79*vdd/200}
+ 40u {80*vdd/200} 40.5u {81*vdd/200} 41u {82*vdd/200} 41.5u {83*vdd/200} 42u {84*vdd/200} 42.5u {85*vdd/200} 43u {86*vdd/200} 43.5u {87*vdd/200}
+ 44u {88*vdd/200} 44.5u {89*vdd/200} 45u {90*vdd/200} 45.5u {91*vdd/200} 46u {92*vdd/200} 46.5u {93*vdd/200} 47u {94*vdd/200} 47.5u {95*vdd/200}
+ 48u {96*vdd/200} 48.5u {97*vdd/200} 49u {98*vdd/200} 49.5u {99*vdd/200} 50u {100*vdd/200} 50.5u {101*vdd/200} 51u {102*vdd/200} 51.5u {103*vdd/200}
+ 52u {104*vdd/200} 52.5u {105*vdd/200} 53u {106*vdd/200} 53.5u {107*vdd/200} 54u {108*vdd/200} 54.5u {109*vdd/200} 55u {110*vdd/200} 55.5u {111*vdd/200}
+ 56u {112*vdd/200} 56.5u {113*vdd/200} 57u {114*vdd/200} 57.5u {115*vdd/200} 58u {116*vdd/200} 58.5u {117*vdd/200} 59u {118*vdd/200} 59.5u {119*vdd/200}
+ 60u {120*vdd/200} 60.5u {121*vdd/200} 61u {122*vdd/200} 61.5u {123*vdd/200} 62u {124*vdd/200} 62.5u {125*vdd/200} 63u {126*vdd/200} 63.5u {127*vdd/200}
+ 64u {128*vdd/200} 64.5u {129*vdd/200} 65u {130*vdd/200} 65.5u {131*vdd/200} 66u {132*vdd/200} 66.5u {133*vdd/200} 67u {134*vdd/200} 67.5u {135*vdd/200}
+ 68u {136*vdd/200} 68.5u {137*vdd/200} 69u {138*vdd/200} 69.5u {139*vdd/200} 70u {140*vdd/200} 70.5u {141*vdd/200} 71u {142*vdd/200} 71.5u {143*vdd/200}
+ 72u {144*vdd/200} 72.5u {145*vdd/200} 73u {146*vdd/200} 73.5u {147*vdd/200} 74u {148*vdd/200} 74.5u {149*vdd/200} 75u {150*vdd/200} 75.5u {151*vdd/200}
+ 76u {152*vdd/200} 76.5u {153*vdd/200} 77u {154*vdd/200} 77.5u {155*vdd/200} 78u {156*vdd/200} 78.5u {157*vdd/200} 79u {158*vdd/200} 79.5u {159*vdd/200}
+ 80u {160*vdd/200} 80.5u {161*vdd/200} 81u {162*vdd/200} 81.5u {163*vdd/200} 82u {164*vdd/200} 82.5u {165*vdd/200} 83u {166*vdd/200} 83.5u {167*vdd/200}
+ 84u {168*vdd/200} 84.5u {169*vdd/200} 85u {170*vdd/200} 85.5u {171*vdd/200} 86u {172*vdd/200} 86.5u {173*vdd/200} 87u {174*vdd/200} 87.5u {175*vdd/200}
+ 88u {176*vdd/200} 88.5u {177*vdd/200} 89u {178*vdd/200} 89.5u {179*vdd/200} 90u {180*vdd/200} 90.5u {181*vdd/200} 91u {182*vdd/200} 91.5u {183*vdd/200}
+ 92u {184*vdd/200} 92.5u {185*vdd/200} 93u {186*vdd/200} 93.5u {187*vdd/200} 94u {188*vdd/200} 94.5u {189*vdd/200} 95u {190*vdd/200} 95.5u {191*vdd/200}
+ 96u {192*vdd/200} 96.5u {193*vdd/200} 97u {194*vdd/200} 97.5u {195*vdd/200} 98u {196*vdd/200} 98.5u {197*vdd/200} 99u {198*vdd/200} 99.5u {199*vdd/200}
+ 100u {200*vdd/200}
+ )
