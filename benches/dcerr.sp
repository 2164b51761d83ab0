zander dcerr: systematic error of the follower into the PA active load at 0.35, 0.9 and 1.3 V
.param en0={vdd} t_en=1n vin=0.9
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.control
save v(vout)
foreach level 035 090 130
  let vin_level = $level/100
  alterparam vin = $&vin_level
  reset
  op
  let error_mv = (v(vout) - vin_level)*1e3
  echo err_{$level}_mv = $&error_mv
end
.endc
.end
