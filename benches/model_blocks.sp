zander model blocks: output stage transfer, full-swing steps, closed-loop ramps and loop gain against VOUT, PA active load
.include model_header.spice
.include model_netlist.spice
.include ../cells/zander.spice
.param en0={vdd} t_en=1n vin=0.30
.include fixture.inc
.include trim_code.inc

* VIN's slow ramp, steps and closed-loop ramps, written by the model bench into its run folder;
* the analyses of the loop gain hold it at vin
.include model_source.inc

* loop closed through the injection source, which carries the AC probe only
VZ VFB VOUT DC 0 AC 1
RL VOUT 0 200
CL VOUT 0 20p

.control
set num_threads=1

save v(vin) v(vout) v(xdut.xcore.gp)
tran 2n $&t_source
wrdata model_tran.txt v(vin) v(vout) v(xdut.xcore.gp)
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
