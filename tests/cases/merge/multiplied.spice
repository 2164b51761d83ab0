* merge test: a transistor that is already multiplied
.subckt blk A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1 m=2
.ends blk
