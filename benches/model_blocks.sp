zander model blocks: output stage transfer, full-swing steps, loop gain and front-end range against VOUT, PA active load
.include model_header.spice
.include model_netlist.spice
.include ../cells/zander.spice
.param en0={vdd} t_en=1n vin=0.30
.param ramp=1 probe=0 order=1 r_break=1m c_break=1f
.func swing(level) {ramp*level + (1 - ramp)*vin}
.include fixture.inc
.include trim_code.inc

* slow ramp over 0.30 to 1.35 V for the static transfer, then steps from 1.40 to 0.25 V and back;
* with ramp at 0 the source holds vin
VIN VINS 0 DC {vin} PWL(0 {swing(0.30)} 0.2u {swing(0.30)} 2.2u {swing(1.35)} 2.25u {swing(1.40)}
+ 2.4u {swing(1.40)} 2.401u {swing(0.25)} 2.8u {swing(0.25)} 2.801u {swing(1.40)} 3.2u {swing(1.40)})

* loop broken at VFB by voltage injection, a short for the transient
* With r_break and c_break raised the feedback is held at its operating point, so the pulses of VZ
* drive the open loop for the front end's large-signal transfer, and SBRK closes the loop between
* pulses. The pulses are written by the model bench into its run folder.
RBRK VOUT VBRK {r_break}
CBRK VBRK 0 {c_break}
SBRK VOUT VBRK HOLD 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1t)
.include model_pulses.inc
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

* front end in open loop, each pulse ordered so that VOUT swings away from the nearer end of its
* range first
save v(vout)
alterparam ramp = 0
alterparam probe = 1
alterparam r_break = 1g
alterparam c_break = 10p
foreach level 045 075 090 105 120
  let vin_level = $level/100
  let first = 1 - 2*(vin_level gt 1)
  alterparam vin = $&vin_level
  alterparam order = $&first
  reset
  tran 1n $&t_front 0 1n
  wrdata model_front_{$level}.txt v(vout)
  destroy all
end
echo model_blocks_done = 1
.endc
.end
