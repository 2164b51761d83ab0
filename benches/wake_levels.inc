* gate levels at the end of PRE, against their settled levels
.control
let pre_half = v(vdd)[0]/2
meas tran t_pre_end when v(xdut.pre)=$&pre_half fall=1
meas tran gp_pre_v find v(xdut.xcore.gp) at=t_pre_end
meas tran gn_pre_v find v(xdut.xcore.gn) at=t_pre_end
let gp_final_v = v(xdut.xcore.gp)[length(time)-1]
let gn_final_v = v(xdut.xcore.gn)[length(time)-1]
let t_pre_end_us = t_pre_end/1u
print t_pre_end_us gp_pre_v gn_pre_v gp_final_v gn_final_v

* lowest VOUT after EN, with the PA active and then idle
set enable_time = $&t_enable
meas tran vout_low min v(vout) from=$enable_time
let vout_low_mv = vout_low*1e3
print vout_low_mv
* the same enable with the PA idle; the dip falls within about 40 ns of EN, and this run ends 1 us
* after EN
alter rl = 1e12
let idle_stop = t_enable + 1u
tran 2n $&idle_stop
meas tran vout_low_idle min v(vout) from=$enable_time
let vout_low_idle_mv = vout_low_idle*1e3
print vout_low_idle_mv
.endc
