zander dcerr: systematic error of the follower into the PA active load at 0.35, 0.9 and 1.3 V
.param en0={vdd} t_en=1n vin=0.9
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.include dc_error.inc
.end
