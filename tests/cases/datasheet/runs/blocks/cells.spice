* The cells of bench ac
* zander_core, extracted by Magic
.subckt zander_core VDD VSS EN VIN NB PB VOUT IABP
X0 VOUT VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends
* zander_bias, extracted by Magic
.subckt zander_bias VDD VSS EN NB PB IDAC
X0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
.ends
* zander_idac, extracted by Magic
.subckt zander_idac VDD VSS EN IDAC IABP
X0 IABP IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=3 l=3
.ends
* zander_comp, extracted by Magic
.subckt zander_comp VDD VSS CMP
X0 CMP VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
.ends
