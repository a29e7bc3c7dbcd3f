.subckt mirrors A B C D VIN
XDA A A VIN VIN sg13_hv_pmos w=2.1u ng=1 m=2
XOA B A VIN VIN sg13_hv_pmos w=2.1u l=0.4u ng=1 m=2
XDC C C VIN
