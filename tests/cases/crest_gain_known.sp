crest gain measure on a known stage: GP falls 1 V for every 3.5 V that VOUT rises, and is 0.6 V at 1.3 V
VIN VINS 0 1.3
BOUT VOUT 0 V = v(vins)
RL VOUT 0 200
XDUT VINS probe_macro

.subckt probe_core INPUT
BGP GP 0 V = 0.6 - (v(input) - 1.3)/3.5
RGP GP 0 1k
.ends
.subckt probe_macro INPUT
XCORE INPUT probe_core
.ends

.include ../../benches/crest_gain.inc
.end
