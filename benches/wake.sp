zander wake: EN rises with VIN at 0.9 V, time until VOUT stays within 9 mV of it
* EN rises 0.1 us in: the deck starts from the powered-down operating point, so time spent before
* EN only costs solver steps; 2.5 us after EN leaves the settled part of the run as before
.param en0=0 t_en=0.1u t_stop=2.6u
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

* waveforms for the datasheet's curves, from the run with the PA active
.control
set wr_singlescale
set wr_vecnames
wrdata wake_transient.dat v(en) v(vins) v(vout) v(xdut.pre) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc

.include wake_levels.inc
.end
