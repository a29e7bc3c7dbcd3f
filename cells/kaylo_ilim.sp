.subckt kaylo_ilim VG SENSE CASC BIASP IBIAS VIN GND

* OWN SENSE UNIT
XMS DRAIN VG VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1      ; one unit of XMP, 1:1000
XMC LIM CASC DRAIN VIN sg13_hv_pmos w=21u l=0.4u ng=10    ; same cascode as XM9B's
XMSOFF DRAIN VIN VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1  ; off unit at the outer end of XMC in the pass strip
XPA DRAIN BIASP VIN VIN sg13_hv_pmos w=1u l=8u ng=1       ; 10 nA

* THRESHOLD
* XMR sinks the threshold current. Below it LIM sits near ground and XMD is off; above it the
* excess flows in XMD and XMK takes K times that from the sense node. The limit holds where
* K (I_S - I_R) meets the sense current, so a short draws about I_R K / (K - 1).
* XMR is 155 units of XMB in kaylo_ota (8u/4u, 100 nA) at its length and finger, so the ratio
* holds at every corner and follows IBIAS: 15.5 uA puts the onset at 15.9 mA or more and the
* limit at 35.7 mA or less over 40 draws at each corner (XMS and XMB's one unit set the spread,
* sigma near 5 %). It is drawn with XMB in one block of 4u/4u fingers.
XMR LIM IBIAS GND GND sg13_hv_nmos w=1240u l=4u ng=310    ; 155 units of XMB, 15.5 uA
* K = 2.25. On the drawn core the limit loop kept 55 deg at fast_hot with it, 35 deg with K = 2.5
* (its gain rises with K, and LIM carries XMR's drains across the block), while K = 2 would give
* a short near 37 mA and up to 45 mA of start-up peak at fast_hot.
XMD LIM LIM GND GND sg13_hv_nmos w=16u l=1u ng=4          ; four 4u/1u fingers
XMK SENSE LIM GND GND sg13_hv_nmos w=36u l=1u ng=9        ; nine, K = 2.25
.nodeset v(LIM)=0.01 v(DRAIN)=1.15                       ; operating-point hint, see kaylo_ota
.ends kaylo_ilim
