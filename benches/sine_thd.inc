* 1 MHz sine from 0.35 to 1.3 V into the PA active load, THD over four periods from t_start;
* the run keeps its waveforms from t_keep
VIN VINS 0 SIN(0.825 0.475 1meg {t_sine})
VKELVIN VFB VOUT 0
CL VOUT 0 20p

* PA active load, switched on at t_pa
RL VOUT PAL 200
SPA PAL 0 PACTL 0 pa_switch
VPACTL PACTL 0 PWL(0 {pa0} {t_pa} {pa0} {t_pa+1n} 1)
.model pa_switch sw(vt=0.5 vh=0.1 ron=1m roff=1t)
.tran 2n {t_start+4u} {t_keep}

.control
save v(vout) v(vins)
run
set sine_plot = $curplot
linearize v(vout)

* harmonics 1 to 9 by direct Fourier sums over the last 2000 points
let last = length(time) - 1
if last < 2000
  echo Error: the THD window holds too few points
  quit
end
let window = v(vout)[last-2000,last-1]
let times = time[last-2000,last-1]
let omega = 2*pi*1meg
let harmonic_power = 0
let k = 1
while k < 10
  let inphase = 2*mean(window*cos(k*omega*times))
  let quadrature = 2*mean(window*sin(k*omega*times))
  if k = 1
    let fundamental = sqrt(inphase^2 + quadrature^2)
  else
    let harmonic_power = harmonic_power + inphase^2 + quadrature^2
  end
  let k = k + 1
end
let thd_dbc = 10*log10(harmonic_power/fundamental^2)
print thd_dbc fundamental
set sine_thd_dbc = $&thd_dbc

* waveforms for the datasheet's curves
setplot $sine_plot
linearize v(vins) v(vout)
set wr_singlescale
set wr_vecnames
wrdata sine_wave.dat v(vins) v(vout)
.endc
