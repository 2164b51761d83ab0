zander sweep_pm: loop phase margin over 0.6 to 1.0 V, where the input pairs hand over, PA active load
.param en0={vdd} t_en=1n vin=0.6
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
VIN VINS 0 {vin}
RL VOUT 0 200
CL VOUT 0 20p

.control
set levels = ( "060" "065" "070" "075" "080" "085" "090" "095" "100" )
.endc
.include loop_gain.inc
.end
