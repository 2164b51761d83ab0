PA edge measure on a known offset of VOUT from VIN, doubled at 1.3 V
.param t_on=0.1u t_hold=0.8u t_level=0.1u
VIN VINS 0 0.9
VPA PA 0 PWL(0 0 0.1u 0 0.3u 1 0.9u 1 1.1u 0)
* idle +4 mV, loaded +1 mV; on: the deeper dip first, off: the larger rise last
VOFF OFF 0 PWL(0 4m 0.1u 4m 0.12u -29m 0.2u 1m 0.25u 14m 0.3u -9m 0.4u 1m 0.9u 1m
+ 0.93u 14m 0.98u -2m 1.05u 34m 1.2u 4m 1.7u 4m)
BOUT VOUT 0 V=v(vins) + (v(vins) - 0.5)/0.4*v(off)
.include ../../benches/pa_edges.inc
.end
