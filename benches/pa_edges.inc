* droop, rise and settling of VOUT at the PA's switch-on and switch-off, at 0.9 and 1.3 V
* each edge is judged against the level that VOUT holds over the last t_level of its own hold
.csparam t_on={t_on}
.csparam t_hold={t_hold}
.csparam t_level={t_level}

.control
save v(vout) v(vins) v(pa)
let t_stop = t_on + 2*t_hold
set wr_singlescale
set wr_vecnames
foreach level 090 130
  let vin_level = $level/100
  alter vin dc = $&vin_level
  tran 2n $&t_stop

  let edge_index = 0
  foreach edge on off
    let edge_start = t_on + edge_index*t_hold
    let edge_end = edge_start + t_hold
    let level_start = edge_end - t_level

    * level at the end of the hold
    meas tran level_{$edge} avg v(vout) from=$&level_start to=$&edge_end
    meas tran level_low_{$edge} min v(vout) from=$&level_start to=$&edge_end
    meas tran level_high_{$edge} max v(vout) from=$&level_start to=$&edge_end
    let level_span = level_high_{$edge} - level_low_{$edge}

    * an expression that fails reads false, so the measures sit in the true branch
    if level_span < 1m
      meas tran lowest_{$edge} min v(vout) from=$&edge_start to=$&edge_end
      meas tran highest_{$edge} max v(vout) from=$&edge_start to=$&edge_end
      let pa_{$edge}_droop_{$level}_mv = (level_{$edge} - lowest_{$edge})*1e3
      let pa_{$edge}_rise_{$level}_mv = (highest_{$edge} - level_{$edge})*1e3

      let error_{$edge} = abs(v(vout) - level_{$edge})
      let outside = (error_{$edge} gt 9m) * (time ge edge_start) * (time le edge_end)
      if vecmax(outside) < 0.5
        let pa_{$edge}_settle_{$level}_us = 0
      else
        meas tran settled_{$edge} when error_{$edge}=9m cross=last from=$&edge_start to=$&edge_end
        let pa_{$edge}_settle_{$level}_us = (settled_{$edge} - edge_start)/1u
      end
      print pa_{$edge}_droop_{$level}_mv pa_{$edge}_rise_{$level}_mv pa_{$edge}_settle_{$level}_us
    else
      echo Error: no flat level of VOUT at the end of the $edge hold at $level
      quit
    end
    let edge_index = edge_index + 1
  end

  * waveforms for the datasheet's curves
  wrdata pa_switch_{$level}.dat v(vins) v(vout) v(pa)
end
.endc
