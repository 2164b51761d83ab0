zander wake: EN rises with VIN at 0.9 V, time until VOUT stays within 9 mV of it
.param en0=0 t_en=1u t_stop=6u
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.control
save v(vdd) v(xdut.pre) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc

.include settle.inc

.include wake_levels.inc
.end
