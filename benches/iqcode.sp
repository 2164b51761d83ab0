zander iqcode: Iq with the PA idle at every trim code, with its steps and the DAC's output levels
.param en0={vdd} t_en=1n iref=75u
.include zander_cells.inc
.include fixture.inc
.include reference.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
CL VOUT 0 20p
BSUPPLY CORNER_VDD 0 V = vdd

* trim inputs through 100 Ohm, comparator off
VTRIM4 TS4 0 0
RTRIM4 TS4 TRIM4 100
VTRIM3 TS3 0 0
RTRIM3 TS3 TRIM3 100
VTRIM2 TS2 0 0
RTRIM2 TS2 TRIM2 100
VTRIM1 TS1 0 0
RTRIM1 TS1 TRIM1 100
VTRIM0 TS0 0 0
RTRIM0 TS0 TRIM0 100
VCAL CALS 0 0
RCAL CALS CAL 100

.control
save i(vddo) v(corner_vdd) v(xdut.iabn) v(xdut.iabp)
op
let supply = v(corner_vdd)
set level = $&supply

* One operating point a code. Vectors do not outlive their plot, so the results are gathered in
* lists and composed into vectors at the end.
set iq_list = ( )
set iabn_list = ( )
set iabp_list = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = $level*floor($code/16 + 1m)
  let bit3 = $level*(floor($code/8 + 1m) - 2*floor($code/16 + 1m))
  let bit2 = $level*(floor($code/4 + 1m) - 2*floor($code/8 + 1m))
  let bit1 = $level*(floor($code/2 + 1m) - 2*floor($code/4 + 1m))
  let bit0 = $level*($code - 2*floor($code/2 + 1m))
  alter vtrim4 dc = $&bit4
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  op
  let iq_now = -i(vddo)*1e6
  echo iq_{$code}_ua = $&iq_now
  let iabn_now = v(xdut.iabn)
  let iabp_now = v(xdut.iabp)
  set iq_list = ( $iq_list $&iq_now )
  set iabn_list = ( $iabn_list $&iabn_now )
  set iabp_list = ( $iabp_list $&iabp_now )
end
compose iq values $iq_list
compose iabn values $iabn_list
compose iabp values $iabp_list

* steps in percent of the lower code's Iq
let step = 100*(iq[1,31] - iq[0,30])/iq[0,30]
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let backward_steps = mean(step lt 0)*length(step)
let iq_code0_ua = iq[0]
let iq_code16_ua = iq[16]
let iq_code31_ua = iq[31]

* the code nearest 300 uA and the larger of its two steps
let code_index = vector(32)
let step_index = vector(31)
let distance = abs(iq - 300)
let landing_code = mean(code_index*(distance eq vecmin(distance)))*32
let step_landing_pct = vecmax(step*((step_index eq landing_code) + (step_index eq landing_code - 1)))

let iabn_min_v = vecmin(iabn)
let iabp_headroom_v = $level - vecmax(iabp)
print iq
print step
print step_max_pct step_min_pct backward_steps landing_code step_landing_pct iq_code0_ua iq_code16_ua iq_code31_ua iabn_min_v iabp_headroom_v
.endc
.end
