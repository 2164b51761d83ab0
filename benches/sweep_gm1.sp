zander sweep_gm1: input-stage transconductance into GP and GN over 0.35 to 1.3 V, at the follower's own operating point
.param en0={vdd} t_en=1n vin=0.35
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p

* a copy of the input stage held at the follower's bias, inputs and gate voltages
BNB NBC 0 V = v(xdut.nb)
BPB PBC 0 V = v(xdut.pb)
BNC NCC 0 V = v(xdut.nc)
BPC PCC 0 V = v(xdut.pc)
BINN INNC 0 V = v(vout)
BINP INPD 0 V = v(vin)
VAC INPC INPD DC 0 AC 1
BGP GPS 0 V = v(xdut.xcore.gp)
VGP GPS GPC 0
BGN GNS 0 V = v(xdut.xcore.gn)
VGN GNS GNC 0
XCOPY VDD 0 VDD INPC INNC NBC PBC NCC PCC GPC GNC zander_input

.control
save i(vgp) i(vgn)
foreach level 035 050 065 080 090 100 115 130
  let vin_level = $level/100
  alterparam vin = $&vin_level
  reset
  ac lin 1 100k 100k
  let gm1 = abs(i(vgp) + i(vgn))
  let gm1_us = gm1*1e6
  echo gm1_{$level}_us = $&gm1_us
end
.endc
.end
