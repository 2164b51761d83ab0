wake level measures on known waveforms: PRE never falls
.param t_stop=4u
VVDD VDD 0 1.8
VIN VINS 0 0.9
VEN EN 0 PWL(0 0 1u 0 1.002u 1.8)
VOUT VOUT 0 PWL(0 0 0.5u -0.03 0.6u 0 1.02u -0.008 1.05u 0 1.2u -0.015 1.3u 0 1.6u 0.9)
RL VOUT 0 200
XDUT SENSE probe_macro
RSENSE SENSE 0 1k

.subckt probe_core DUMMY
VGP GP 0 PWL(0 1.8 1.5u 1.3 2u 1.0)
VGN GN 0 PWL(0 1.8 1.5u 0.6 2u 0.55)
RDUMMY DUMMY 0 1k
.ends
.subckt probe_macro DUMMY
VPRE PRE 0 PWL(0 0 1.05u 0 1.06u 1.8)
XCORE DUMMY probe_core
.ends

.control
save v(vdd) v(xdut.pre) v(xdut.xcore.gp) v(xdut.xcore.gn)
.endc
.include ../../benches/settle.inc
.include ../../benches/wake_levels.inc
.end
