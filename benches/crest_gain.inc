* output-stage gain dVOUT/dGP at the 1.3 V crest, from a DC sweep of the input
.control
save v(vout) v(xdut.xcore.gp)
dc VIN 1.2 1.36 0.005
let stage_gain = -deriv(v(vout))/deriv(v(xdut.xcore.gp))
meas dc a2_crest find stage_gain when v(vout)=1.3
meas dc gp_crest_v find v(xdut.xcore.gp) when v(vout)=1.3
print a2_crest gp_crest_v
.endc
