* run at tt, 1.8 V, 27 C
.include cells.spice
VDD VDD 0 1.8
xbias_ramp VDD 0 EN NB PB zander_bias
.end
