zander replica: MPR's current with CAL low and the PA idle, beside MPO's own and I(VDDO)
.param en0={vdd} t_en=1n
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
CL VOUT 0 20p

* MPR and MPO are read by device probes, so this bench runs on the schematic of zander_classab
.control
op
let replica_leak_ua = @m.xdut.xcore.xclassab.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let mpo_ua = @m.xdut.xcore.xclassab.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let iddo_ua = -i(vddo)*1e6
print replica_leak_ua mpo_ua iddo_ua
.endc
.end
