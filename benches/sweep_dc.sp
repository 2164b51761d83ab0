zander sweep_dc: follower DC transfer into the PA active load, with the output stage's gain from GP
.param en0={vdd} t_en=1n
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.control
save v(vin) v(vout) v(xdut.xcore.gp) v(xdut.xcore.gn)
dc vin 0.30 1.40 0.005
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let a2 = -deriv(v(vout))/deriv(gp)
foreach level 030 035 050 070 090 110 120 125 130 135 140
  let index = ($level/100 - 0.30)/0.005
  let vout_level = v(vout)[index]
  let error_mv = (v(vout)[index] - v(vin)[index])*1e3
  let gp_level = gp[index]
  let gn_level = gn[index]
  let a2_level = a2[index]
  echo vout_{$level} = $&vout_level
  echo err_{$level}_mv = $&error_mv
  echo gp_{$level} = $&gp_level
  echo gn_{$level} = $&gn_level
  echo a2_{$level} = $&a2_level
end
.endc
.end
