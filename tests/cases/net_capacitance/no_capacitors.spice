* zander_core, extracted by Magic
.subckt zander_core VDD VSS INP INN
X0 xinput_fr INP xinput_tn VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
.ends zander_core
