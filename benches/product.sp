zander product: EN, SAR trim with the PA idle, CAL low, then the 1 MHz sine into the PA active load
.param en0=0 t_en=0.2u t_start_trim=2.01u iref=75u pa0=0 t_pa=6.8u t_sine=7u t_start=9u t_keep=0
.include zander_cells.inc
.include fixture.inc
.include sar.inc

.control
save v(en) v(starta) i(vddo) v(done) v(ts4) v(ts3) v(ts2) v(ts1) v(ts0)
.endc

.include sine_thd.inc

* what the product sequence gives a user: wake time, the code found and Iq with that code
.control
setplot $sine_plot
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_trim_start when v(starta)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let wake_error = abs(v(vout) - v(vins))
let wake_window = 0.01*0.825
meas tran t_settled when wake_error=wake_window cross=last from=0 to=2u
meas tran wake_error_end find wake_error at=2u
if wake_error_end > wake_window
  let t_wake_us = 99
else
  let t_wake_us = (t_settled - t_enable)/1u
end
meas tran iq avg i(vddo) from=6.5u to=6.8u
let code = 16*(v(ts4) gt 0.9) + 8*(v(ts3) gt 0.9) + 4*(v(ts2) gt 0.9) + 2*(v(ts1) gt 0.9) + (v(ts0) gt 0.9)
meas tran trim_code find code at=6.8u
let iq_ua = -iq*1e6
let t_search_us = (t_done - t_trim_start)/1u
print t_wake_us trim_code iq_ua t_search_us

echo
echo product sequence
echo wake time $&t_wake_us us from EN to within 1 % of VIN
echo trim code found $&trim_code
echo Iq after the trim $&iq_ua uA with CAL low
echo trim search $&t_search_us us from start to done
echo THD $sine_thd_dbc dBc for the 1 MHz sine
.endc
.end
