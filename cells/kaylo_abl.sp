.subckt kaylo_abl VG TAIL VIN GND
* The copy is not exactly 1:1000. XM9B runs at 1.15 to 1.41 V of Vsd against 0.60 V in XMP, so
* it carries 1.16, 1.07 and 1.04 of XMP's current over 1000 at 10 uA, 1 mA and 10 mA (tt,
* buffer_dc bench). A model of the adaptive tail must take I(ADAPT) as simulated.
XM9B SENSE VG VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1     ; one unit of XMP in kaylo_buffer
XM9OFF SENSE VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1  ; off unit beside XM9B in the pass strip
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

.nodeset v(SENSE)=0.41 v(FILTER)=0.41                     ; operating-point hint, see kaylo_ota
.ends kaylo_abl
