* zander_core, extracted by Magic
.subckt zander_core VDD VSS INP INN
X0 xinput_fr INP xinput_tn VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
Cw0 xinput_fl VSS 6e-15
Cw1 xinput_fl xinput_fr 4e-15
Cw2 xinput_fr VSS 6.4f
Cw3 xinput_bl VSS 1.9e-14
Cw4 INN xinput_bl 1e-15
Cw5 xinput_br VSS 1.2e-14
Cw6 VSS xinput_br 0.008p
Cw7 INP xinput_br 2e-15
Cw8 INP VSS 3e-15
Cw9 INN VSS 4e-15
Cw10 xinput_uy VSS 1.5e-14
Cw11 xinput_uy VSS 5f
Cw13 xinput_vw VSS 2.1e-14
Cw14 xinput_vw8 VSS 9e-15
Cw15 xinput_vx VDD 0.012p
.ends zander_core
