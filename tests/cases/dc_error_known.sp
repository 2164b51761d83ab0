dc error measure on a known follower: gain 1.002 and 1 mV low, so -0.3, 0.8 and 1.6 mV at the three levels
.param vin=0.9
VIN VINS 0 {vin}
BOUT VOUT 0 V = 1.002*v(vins) - 1m
RL VOUT 0 200
.include ../../benches/dc_error.inc
.end
