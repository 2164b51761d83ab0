* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt zander VDD VSS EN VIN VOUT
XBIAS VDD VSS EN NB PB zander_bias
XCORE VDD VSS EN VIN
+ NB PB VOUT zander_core
.ends zander
VDD VDD 0 1.8
XDUT VDD 0 EN VIN VOUT zander
.end
