PA edge measure on a VOUT that never leaves the 9 mV band of its level
.param t_on=0.1u t_hold=0.8u t_level=0.1u
VIN VINS 0 0.9
VPA PA 0 PWL(0 0 0.1u 0 0.3u 1 0.9u 1 1.1u 0)
VOFF OFF 0 PWL(0 2m 0.1u 2m 0.15u -5m 0.3u 0 0.9u 0 0.95u 6m 1.1u 2m 1.7u 2m)
BOUT VOUT 0 V=v(vins) + v(off)
.include ../../benches/pa_edges.inc
.end
