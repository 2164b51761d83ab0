* VOUT minus the ideal input at 0.35, 0.9 and 1.3 V, from operating points
* a deck may set figure_prefix, which goes after err_ in each figure's name
.control
save v(vout)
set prefix = ""
if $?figure_prefix
  set prefix = $figure_prefix
end
foreach level 035 090 130
  let vin_level = $level/100
  alter vin dc = $&vin_level
  op
  let error_mv = (v(vout) - vin_level)*1e3
  echo err_{$prefix}{$level}_mv = $&error_mv
end
.endc
