zander model blocks: output stage transfer, full-swing steps and loop gain against VOUT, PA active load
.include model_header.spice
.include model_netlist.spice
.include ../cells/zander.spice
.param en0={vdd} t_en=1n vin=0.30
.include fixture.inc
.include trim_code.inc

* slow ramp over 0.30 to 1.35 V for the static transfer, then a full-swing step down and up
VIN VINS 0 DC {vin} PWL(0 0.30 0.2u 0.30 2.2u 1.35 2.4u 1.35 2.401u 0.35 2.8u 0.35 2.801u 1.30 3.2u 1.30)
* loop broken at VFB by voltage injection, a short for the transient
VZ VFB VOUT DC 0 AC 1
RL VOUT 0 200
CL VOUT 0 20p

.control
set num_threads=1

save v(vout) v(xdut.xcore.gp)
tran 2n 3.2u
wrdata model_tran.txt v(vout) v(xdut.xcore.gp)
destroy all

* loop gain and output-stage gain at each level
save v(vout) v(vfb) v(xdut.xcore.gp)
foreach level 030 035 045 060 075 085 095 105 120 130 135
  let vin_level = $level/100
  alterparam vin = $&vin_level
  reset
  ac dec 20 1k 300meg
  let tloop = -v(vout)/v(vfb)
  let stage = -v(vout)/v(xdut.xcore.gp)
  wrdata model_loop_{$level}.txt tloop stage
  destroy all
end
echo model_blocks_done = 1
.endc
.end
