zander hold: trim at 27 C and 1.8 V, then Iq with that code held at the corner's own temperature and supply
.param en0={vdd} t_en=1n iref=75u
.include zander_cells.inc
.include fixture.inc
.include reference.inc
VIN VINS 0 0.9
VKELVIN VFB VOUT 0
CL VOUT 0 20p

* trim inputs set by the search below, through 100 Ohm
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

* The search repeats the SAR's steps with operating points, because the co-simulated RTL
* serves one analysis only. The comparator is continuous-time, so its output is valid at DC.
.control
save i(vddo) v(cmp)

* corner conditions, read before they are changed
set temp_corner = $temp
let vdd_read = @vdd[dc]
set vdd_corner = $&vdd_read

* production trim at 27 C and 1.8 V, msb first; the last pass, with weight 0, drives the found
* code at the corner's supply with the comparator off
alter vdd dc = 1.8
alter vddo dc = 1.8
alter @vens[pwl] = [ 0 1.8 1n 1.8 ]
option temp=27
alter vcal dc = 1.8
set level = 1.8
set code = 0
foreach weight 16 8 4 2 1 0
  if $weight = 0
    set level = $vdd_corner
    alter vcal dc = 0
    alter vdd dc = $vdd_corner
    alter vddo dc = $vdd_corner
    alter @vens[pwl] = [ 0 $vdd_corner 1n $vdd_corner ]
  end
  let trial = $code + $weight
  let bit4 = $level*floor(trial/16 + 1m)
  let bit3 = $level*(floor(trial/8 + 1m) - 2*floor(trial/16 + 1m))
  let bit2 = $level*(floor(trial/4 + 1m) - 2*floor(trial/8 + 1m))
  let bit1 = $level*(floor(trial/2 + 1m) - 2*floor(trial/4 + 1m))
  let bit0 = $level*(floor(trial + 1m) - 2*floor(trial/2 + 1m))
  alter vtrim4 dc = $&bit4
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  if $weight > 0
    set trial_code = $&trial
    op
    if v(cmp) < 0.9
      set code = $trial_code
    end
  end
end

* the same die at the corner's own temperature and supply
option temp=$temp_corner
tran 5n 1.5u
meas tran iq avg i(vddo) from=1u to=1.5u
let iq_ua = -iq*1e6
let trim_code = $code
print iq_ua trim_code
.endc
.end
