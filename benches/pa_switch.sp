zander pa_switch: the PA's 200 Ohm ramped on and off over 200 ns with VOUT held at 0.9 and 1.3 V
.param en0={vdd} t_en=1n vin=0.9
.param t_on=0.1u t_ramp=200n t_hold=0.8u t_level=0.1u
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
VKELVIN VFB VOUT 0
CL VOUT 0 20p

* PA load, linear in conductance from 0 to 1/200 Ohm, on at t_on and off one hold later
VPA PA 0 PWL(0 0 {t_on} 0 {t_on+t_ramp} 1 {t_on+t_hold} 1 {t_on+t_hold+t_ramp} 0)
BPA VOUT 0 I=v(vout)*v(pa)/200

.include pa_edges.inc
.end
