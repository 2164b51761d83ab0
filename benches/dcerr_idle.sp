zander dcerr_idle: systematic error of the follower with the PA idle at 0.35, 0.9 and 1.3 V
.param en0={vdd} t_en=1n vin=0.9
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
VKELVIN VFB VOUT 0
CL VOUT 0 20p

.control
set figure_prefix = "idle_"
.endc
.include dc_error.inc
.end
