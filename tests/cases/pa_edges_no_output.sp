PA edge measure on a deck whose output is not named VOUT
.param t_on=0.1u t_hold=0.8u t_level=0.1u
VIN VINS 0 0.9
VPA PA 0 PWL(0 0 0.1u 0 0.3u 1 0.9u 1 1.1u 0)
BOUT OUT 0 V=v(vins)
.include ../../benches/pa_edges.inc
.end
