zander stb: loop gain broken at VFB by a Middlebrook double injection, PA active load
.param en0={vdd} t_en=1n vin=0.9
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
RL VOUT 0 200
CL VOUT 0 20p

.control
set levels = ( "035" "130" "090" )
.endc
.include loop_gain.inc

* replicas of the two tail devices, read at the operating point
BSD SDC 0 V = v(xdut.xcore.xinput_sd)
VNTAIL SDR SDC 0
XNTAIL SDR SDC 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
BPB PBC 0 V = v(xdut.pb)
BTP TPC 0 V = v(xdut.xcore.xinput_tp)
VPTAIL TPC TPR 0
XPTAIL TPR PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=6 ad=20.9 as=20.9 pd=151 ps=151

.control
save i(vntail) i(vptail)
* tail shares at 0.9 V
op
let share_n = i(vntail)/i(vptail)
let share_p = 1 - share_n
echo tail_share_n_090 = $&share_n
echo tail_share_p_090 = $&share_p
.endc
.end
