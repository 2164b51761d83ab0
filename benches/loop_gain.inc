* loop gain broken at VFB by a Middlebrook double injection, at each level of $levels
* probe: VFB = VOUT + VZ, IZ injects into VFB
* A deck may also set figure_names, the name printed for each level, and cal_states, 1 where
* CAL is driven high for that level. Both are lists as long as $levels.
VZ VFB VOUT DC 0 AC 1
IZ 0 VFB DC 0 AC 0

.control
save v(vout) v(vfb) i(vz)
set level_index = 1
foreach level $levels
  set figure = "$level"
  let position = $level_index
  if $?figure_names
    set figure = $figure_names[$&position]
  end
  let vin_level = $level/100
  alterparam vin = $&vin_level
  reset
  if $?cal_states
    let position = $level_index
    let cal_voltage = $cal_states[$&position]*@vdd[dc]
    alter vcal dc = $&cal_voltage
  end
  alter vz acmag=1
  alter iz acmag=0
  ac dec 40 10k 1g
  let tv = -v(vout)/v(vfb)
  set voltage_plot = $curplot
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 10k 1g
  let ti = i(vz)/(1 - i(vz))
  let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tloop_db = db(tloop)
  let tloop_deg = 180/pi*cph(tloop)
  meas ac fu when tloop_db=0
  meas ac phase_fu find tloop_deg at=fu
  let pm = 180 + phase_fu
  let fu_mhz = fu/1e6
  echo pm_{$figure}_deg = $&pm
  echo fu_{$figure}_mhz = $&fu_mhz
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain_{$figure}.dat tloop_db tloop_deg
  let next_index = $level_index + 1
  set level_index = $&next_index
end
.endc
