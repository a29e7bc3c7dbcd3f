.subckt kaylo_buffer VG VOUT VIN GND
XMB VG VG VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1         ; one unit of XMP, 10 uA at full load keeps gm near 60 uS
XMBOFF VG VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1      ; off unit beside XMB in the pass strip
XMP VOUT VG VIN VIN sg13_hv_pmos w=2100u l=0.4u ng=1000   ; 1000 units at the kit's least L, 16 mA at ss -20 C with VG 0.35 V and Vsd 0.25 V
XRG VIN VG GND rhigh w=0.5u l=61.2u b=9                   ; 2.0 MOhm sets R_g near 1 MOhm at light load; drawn on the substrate

* OPERATING-POINT HINT
* With the current limit, a fresh operating point that starts from VOUT at 0 V passes through
* the limited state, and gmin stepping failed there for a few mismatch draws.
.nodeset v(VOUT)=1.2
.ends kaylo_buffer
