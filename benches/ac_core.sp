zander ac_core: closed-loop bandwidth of the follower at 0.9 V into the PA active load, drawn core
.param en0={vdd} t_en=1n
* zander_core comes extracted from the sign-off configuration; the rest of the macro is schematic
.include ../cells/zander_bias.spice
.include ../cells/zander_idac.spice
.include ../cells/zander_comp.spice
.include ../cells/zander.spice
.include fixture_core.inc
.include trim_code.inc
VIN VINS 0 DC 0.9 AC 1
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

.control
save v(vout)
ac dec 50 10k 500meg
let gain_db = vdb(vout) - vdb(vout)[0]
meas ac bw when gain_db=-3 fall=1
let bw_mhz = bw/1e6
print bw_mhz
.endc
.end
