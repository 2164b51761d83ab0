* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt zander VDD VSS EN VIN VOUT CMP
XBIAS VDD VSS EN NB PB IDAC zander_bias
XCORE VDD VSS EN VIN NB PB VOUT IABP zander_core
XIDAC VDD VSS EN IDAC IABP zander_idac
XCOMP VDD VSS CMP zander_comp
.ends zander
VDD VDD 0 1.8
XDUT VDD 0 EN VIN VOUT CMP zander
.end
