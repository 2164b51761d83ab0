* The cells of bench startup
* zander_bias
.subckt zander_bias VDD VSS EN NB PB
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
