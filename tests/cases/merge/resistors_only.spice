* merge test: no transistor at all
.subckt blk A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_0p35 l=25
.ends blk
