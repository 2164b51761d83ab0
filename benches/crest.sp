zander crest: gain of the output stage at the 1.3 V crest into the PA active load
.param en0={vdd} t_en=1n
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 1.3
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.include crest_gain.inc
.end
