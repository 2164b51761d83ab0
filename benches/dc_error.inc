* VOUT minus the ideal input at 0.35, 0.9 and 1.3 V, from operating points
.control
save v(vout)
foreach level 035 090 130
  let vin_level = $level/100
  alterparam vin = $&vin_level
  reset
  op
  let error_mv = (v(vout) - vin_level)*1e3
  echo err_{$level}_mv = $&error_mv
end
.endc
