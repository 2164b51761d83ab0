zander ac: closed-loop bandwidth of the follower at 0.9 V into the PA active load
.param en0={vdd} t_en=1n
.include zander_cells.inc
.include fixture.inc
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

* response for the datasheet's curves
let phase_deg = 180/pi*cph(v(vout))
set wr_singlescale
set wr_vecnames
wrdata ac_response.dat gain_db phase_deg
.endc
.end
