* merge test: a transistor without its junction areas
.subckt blk A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends blk
