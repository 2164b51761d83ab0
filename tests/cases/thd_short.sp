thd measure on a run cut short: the window holds too few points
.param t_sine=0 t_start=2u t_keep=2u pa0=1 t_pa=1n
.include ../../benches/sine_thd.inc
BOUT VOUT 0 V = 0.825 + 0.475*sin(2*pi*1meg*time)
.tran 2n 3u 2u
.end
