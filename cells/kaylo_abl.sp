.subckt kaylo_abl VG TAIL SENSE CASC BIASP VOUT IBIAS VIN GND
XM9B DRAIN VG VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1     ; one unit of XMP in kaylo_buffer
XM9OFF DRAIN VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1  ; off unit at the outer end of XMC in the pass strip

* SENSE DRAIN NEAR VOUT
* Below 1.5 V XMP drops into triode while a copy with its drain on the XM8B diode stays
* saturated, and the copy grows from 1:1000 towards 1:1. XMC holds XM9B's drain near VOUT
* instead, at the gate voltage of the XMD replica. XM8R adds an eightieth of the sense current
* to XMN's 50 nA in XMD, so at 10 mA XMD runs at about a sixth of the density of each XMC unit.
* The drain then sits about 60 to 75 mV above VOUT and the copy is at least 0.95 of 1:1000. At
* 10 uA the drain sits below VOUT.
* XM8R is kept this small on purpose. In dropout the drain's rise above VOUT holds the copy, and
* with it the tail, below XMP's current. With a tenth of the sense current the drain stayed
* within 5 mV of VOUT at 10 mA, and the input current rose up to 28 uA in dropout at 10 mA. A
* fortieth gave a copy of 0.978 but 24.9 uA in dropout at 10 uA over 40 draws.
XMC SENSE CASC DRAIN VIN sg13_hv_pmos w=21u l=0.4u ng=10  ; ten units
XMD CASC CASC VOUT VIN sg13_hv_pmos w=2.1u l=0.4u ng=1    ; one unit
XMDOFF CASC VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1   ; off unit beside XMD in the pass strip
XMN CASC IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1        ; half of XMB in kaylo_ota, 50 nA
XM8R CASC SENSE GND GND sg13_hv_nmos w=0.5u l=1u ng=1     ; an eighth of an XM8B finger, under 1 nA at 10 uA load

* ALWAYS-ON BIAS
* XPA keeps XMC on with no copy current, so DRAIN and SENSE are defined at every operating
* point. Its 20 nA reaches the tail doubled, which XMT's ninth unit makes up for.
XNB BIASP IBIAS GND GND sg13_hv_nmos w=4u l=20u ng=1      ; a tenth of XMB, 10 nA
XPB BIASP BIASP VIN VIN sg13_hv_pmos w=1u l=8u ng=1
XPA DRAIN BIASP VIN VIN sg13_hv_pmos w=2u l=8u ng=1       ; 20 nA

* SENSE MIRROR
XM8B SENSE SENSE GND GND sg13_hv_nmos w=40u l=1u ng=10    ; 4u/1u fingers shared with XM10S and XM10F, so XM10's vdss is 107 mV at 10 mA at ss and -20 C, 87 mV below TAIL

* SLOW AND FAST PATHS, A = 2 IN ALL
* XM10S carries 1.7 of the two units behind RF and CF, which keep the loop's positive feedback
* out of the 1 mA crossover. XM10F takes 0.3 unit straight from XM8B so that the tail still
* rises within a microsecond of a load step. A single filtered M10 could not meet both.
* Above the crossover XM10F alone sets the gain margin, near 1 / T_ABL. At 0.4 unit it was
* 10.3 dB at fast_hot and 10 mA, at 0.2 unit the undershoot reached 52 mV at slow_cold.
XRF SENSE FILTER GND rhigh w=0.5u l=102.15u b=19          ; 6.7 MOhm in twenty strips of 102 um, to fit the core
XCF FILTER GND cap_cmim w=40u l=40u                       ; 2.4 pF, corner near 10 kHz, a fifth of the 1 mA crossover
XM10S TAIL FILTER GND GND sg13_hv_nmos w=68u l=1u ng=17   ; 17 fingers against ten in XM8B
XM10F TAIL SENSE GND GND sg13_hv_nmos w=12u l=1u ng=3     ; three fingers

.nodeset v(SENSE)=0.41 v(FILTER)=0.41 v(CASC)=0.45 v(DRAIN)=1.15   ; operating-point hint, see kaylo_ota
.ends kaylo_abl
