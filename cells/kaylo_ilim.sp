.subckt kaylo_ilim VG SENSE CASC BIASP IBIAS VIN GND

* OWN SENSE UNIT
XMS DRAIN VG VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1      ; one unit of XMP, 1:1000
XMC LIM CASC DRAIN VIN sg13_hv_pmos w=21u l=0.4u ng=10    ; same cascode as XM9B's
XMSOFF DRAIN VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1  ; off unit at the outer end of XMC in the pass strip
XPA DRAIN BIASP VIN VIN sg13_hv_pmos w=1u l=8u ng=1       ; 10 nA

* THRESHOLD
* XMR sinks the threshold current. Below it LIM sits near ground and XMD is off; above it the
* excess flows in XMD and XMK takes K times that from the sense node.
XMR LIM IBIAS GND GND sg13_hv_nmos w=720u l=1u ng=180     ; 11.5 uA, about 16 nA a square at L = 1 um against 50 in XMB
XMD LIM LIM GND GND sg13_hv_nmos w=8u l=1u ng=2
XMK SENSE LIM GND GND sg13_hv_nmos w=16u l=1u ng=4        ; K = 2
.nodeset v(LIM)=0.01 v(DRAIN)=1.15                       ; operating-point hint, see kaylo_ota
.ends kaylo_ilim
