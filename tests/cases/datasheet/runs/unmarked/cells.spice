* The cells of bench ac
* zander_core
.subckt zander_core VDD VSS EN VIN NB PB VOUT
X0 VOUT VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends
* zander_bias
.subckt zander_bias VDD VSS EN NB PB
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
