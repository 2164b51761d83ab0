zander stb_idle: loop gain broken at VFB by a Middlebrook double injection, PA idle
.param en0={vdd} t_en=1n vin=0.9 iref=75u
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
.include reference.inc
VIN VINS 0 {vin}
CL VOUT 0 20p

* the last level repeats 0.9 V with CAL high and the tester's reference sinking IREF, as in the trim
.control
set levels = ( "035" "130" "090" "090" )
set figure_names = ( "idle_035" "idle_130" "idle_090" "idle_cal_090" )
set cal_states = ( 0 0 0 1 )
.endc
.include loop_gain.inc
.end
