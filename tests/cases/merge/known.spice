* merge test: three equal nfets (one drawn mirrored), one with other junctions, one of other L,
* a dummy, a pfet alone, two parallel resistors and a capacitor
.subckt blk A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.29 w=2 l=1
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 A VDD B VDD sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X7 A B VSS sky130_fd_pr__res_high_po_0p35 l=25
X8 A B VSS sky130_fd_pr__res_high_po_0p35 l=25
C0 A VSS 1.5f
.ends blk
