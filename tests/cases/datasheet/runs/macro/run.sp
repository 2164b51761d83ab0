* run at tt, 1.8 V, 27 C
.include cells.spice
VDD VDD 0 1.8
XDUT VDD 0 EN VIN VOUT CMP zander
.end
