PA edge measure on a VOUT still falling at the end of the loaded hold
.param t_on=0.1u t_hold=0.8u t_level=0.1u
VIN VINS 0 0.9
VPA PA 0 PWL(0 0 0.1u 0 0.3u 1 0.9u 1 1.1u 0)
VOFF OFF 0 PWL(0 0 0.1u 0 0.2u -30m 0.8u -10m 0.9u -15m 1.2u 0 1.7u 0)
BOUT VOUT 0 V=v(vins) + v(off)
.include ../../benches/pa_edges.inc
.end
