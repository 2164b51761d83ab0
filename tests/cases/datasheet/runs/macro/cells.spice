* The cells of bench track
* zander, extracted by Magic
.subckt zander VDD VSS EN VIN VOUT CMP
X0 VOUT VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 CMP VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
.ends
