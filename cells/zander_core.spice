.subckt zander_core VDD VDDO VSS EN PRE INP INN NB PB NC PC VOUT IABP IABN CAL IREP
XINPUT VDD VSS EN INP INN NB PB NC PC GP GN zander_input
XCLASSAB VDD VDDO VSS EN PRE GP GN VOUT IABP IABN CAL IREP zander_classab
.ends zander_core
