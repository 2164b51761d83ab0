thd measure on a known waveform: second harmonic 10 mV and third 5 mV on a 475 mV fundamental
.param t_sine=0 t_start=2u t_keep=2u pa0=1 t_pa=1n
.include ../../benches/sine_thd.inc
BOUT VOUT 0 V = time < 1u ? 0.825 : 0.825 + 0.475*sin(2*pi*1meg*time) + 0.01*cos(4*pi*1meg*time) - 0.005*sin(6*pi*1meg*time)
.end
