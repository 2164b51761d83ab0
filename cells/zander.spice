.subckt zander VDD VDDO VSS EN VIN VFB VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL IREF CMP
XBIAS VDD VSS EN NB PB NC PC IDAC PRE zander_bias
XCORE VDD VDDO VSS EN PRE VIN VFB NB PB NC PC VOUT IABP IABN CAL IREP zander_core
XIDAC VDD VSS EN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC IABP IABN zander_idac
XCOMP VDD VSS CAL IREP IREF CMP zander_comp
.ends zander
