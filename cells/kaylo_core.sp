.subckt kaylo_core INP INN OUT VG TAIL ADAPT VOUT IBIAS VIN GND
* OUT and VG, and TAIL and ADAPT, are joined in the top cell. They stay apart here so that the
* stability bench can open both loops outside the drawn core.
XOTA INP INN OUT TAIL IBIAS VIN GND kaylo_ota
XABL VG ADAPT SENSE CASC BIASP VOUT IBIAS VIN GND kaylo_abl
XLIM VG SENSE CASC BIASP IBIAS VIN GND kaylo_ilim
XBUF VG VOUT VIN GND kaylo_buffer
.ends kaylo_core
