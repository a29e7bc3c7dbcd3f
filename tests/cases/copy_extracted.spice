* kaylo_core, Magic's extraction with parallel fingers merged by layout/extracted.py
.subckt kaylo_core INP INN OUT VG TAIL ADAPT VOUT IBIAS VIN GND
XR2 VIN VG VOUT VIN sg13_hv_pmos ad=399.945p pd=2487.2u as=433.965p ps=2746.4u w=2100u l=0.4u pre_layout=0 ng=1000
XR17 xabl_drain casc sense VIN sg13_hv_pmos ad=3.99p pd=24.8u as=3.99p ps=24.8u w=21u l=0.4u pre_layout=0 ng=10
XR30 VIN VG xlim_drain VIN sg13_hv_pmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.4u pre_layout=0 ng=1
XR34 VIN VIN xabl_drain VIN sg13_hv_pmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.4u pre_layout=0 ng=1
XR35 xabl_drain VG VIN VIN sg13_hv_pmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.4u pre_layout=0 ng=1
XR25 VG VG VIN VIN sg13_hv_pmos ad=0.399p pd=2.48u as=0.399p ps=2.48u w=2.1u l=0.4u pre_layout=0 ng=1
XR16 sense sense GND GND sg13_hv_nmos ad=13.6p pd=86.8u as=13.6p ps=86.8u w=40u l=1u pre_layout=0 ng=10
X886 xabl_filter GND cap_cmim l=40u w=40u
C0 VG GND 1.5f
.nodeset v(xabl_drain)=1.15
.ends kaylo_core
