.subckt kaylo_ota INP INN OUT TAIL IBIAS VIN GND

* INPUT PAIR, K = 4
* Unit 48u/0.5u in 4u fingers, near weak inversion up to 2.1 uA a unit. The one-unit M1b and
* M2b set most of the pair's offset, and 60 um2 a side gave about 2.5 mV sigma. The pair is
* twice that because its Vgs sets TAIL: at ss, -20 C and 10 mA the wider pair lifts TAIL by
* 17 mV to 0.19 V, which XM10S, XM10F and XMT need to keep 80 mV above vdss.
XM1A VA1 INP TAIL GND sg13_hv_nmos w=48u l=0.5u ng=12 m=4
XM1B D5 INP TAIL GND sg13_hv_nmos w=48u l=0.5u ng=12 m=1
XM2A VA2 INN TAIL GND sg13_hv_nmos w=48u l=0.5u ng=12 m=4
XM2B D4 INN TAIL GND sg13_hv_nmos w=48u l=0.5u ng=12 m=1

* CROSSED MIRRORS, ALPHA = 3
* PMOS unit 8u/2u, 16 um2 for matching. L is held at 2 um because M6a and M6b hang
* 8 units on VA1 and VA2, which puts those poles near 7 MHz at a 21 uA tail.
* Names follow Section III of the CRCM-OTA paper: M4a takes M2b's current and M4b returns it
* to M1a's drain beside M4c, and the M5 side mirrors that.
XM4A D4 D4 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=1
XM4B VA1 D4 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=3
XM5A D5 D5 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=1
XM5B VA2 D5 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=3

* SHUNT DIODES, BETA = 1
XM4C VA1 VA1 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=1
XM5C VA2 VA2 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=1

* OUTPUT, GAMMA = 8
XM6A G7 VA1 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=8      ; matched to M6b
XM6B OUT VA2 VIN VIN sg13_hv_pmos w=8u l=2u ng=2 m=8
* M7 is long so that the sink current does not follow VIN through OUT, and wide
* enough to stay saturated with OUT at 0.35 V and a 21 uA tail.
XM7A G7 G7 GND GND sg13_hv_nmos w=24u l=3u ng=4 m=1
XM7B OUT G7 GND GND sg13_hv_nmos w=24u l=3u ng=4 m=1

* TAIL BIAS, 100 nA TO 1 uA
* Unit 8u/4u, 32 um2: If and with it the light-load Gm vary about 3 % with mismatch.
* XMT stays in weak inversion, with vdss near 93 mV at ss and -20 C.
* XMR in kaylo_ilim is 155 units of XMB, so the limit's threshold follows it.
XMB IBIAS IBIAS GND GND sg13_hv_nmos w=8u l=4u ng=2 m=1
XMT TAIL IBIAS GND GND sg13_hv_nmos w=8u l=4u ng=2 m=9

* OPERATING-POINT HINT
* The closed regulator needs about 700 Newton iterations of gmin stepping without these
* starting values on the NMOS side, and under 50 with them (tt, 10 uA load).
.nodeset v(G7)=0.57 v(IBIAS)=0.53 v(TAIL)=0.35

.ends kaylo_ota
