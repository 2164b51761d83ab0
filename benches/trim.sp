zander trim: SAR trim with the PA idle, Iq read after done with CAL low
.param en0=0 t_en=0.2u t_start_trim=2.01u iref=75u
.include zander_cells.inc
.include fixture.inc
.include sar.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
CL VOUT 0 20p

.control
save i(vddo) v(done) v(cal) v(ts4) v(ts3) v(ts2) v(ts1) v(ts0)
tran 5n 7.6u
meas tran t_done when v(done)=0.9 rise=1
meas tran iq avg i(vddo) from=7.1u to=7.6u
let last = length(time) - 1
let trim_code = 16*(v(ts4)[last] gt 0.9) + 8*(v(ts3)[last] gt 0.9) + 4*(v(ts2)[last] gt 0.9) + 2*(v(ts1)[last] gt 0.9) + (v(ts0)[last] gt 0.9)
let iq_ua = -iq*1e6
let t_done_us = t_done/1u
print iq_ua trim_code t_done_us
.endc
.end
