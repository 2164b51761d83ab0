zander noise: output noise of the follower at 0.9 V, PA active load
.param en0={vdd} t_en=1n
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
* the default solver, because KLU breaks .noise
.option sparse
VIN VINS 0 DC 0.9 AC 1
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.control
noise v(vout) vin dec 1 1meg 1meg
setplot noise1
let vn_nv = onoise_spectrum*1e9
print vn_nv
.endc
.end
