dc error measure with no VOUT node
.param vin=0.9
VIN VINS 0 {vin}
BOUT VOTHER 0 V = v(vins)
RL VOTHER 0 200
.include ../../benches/dc_error.inc
.end
