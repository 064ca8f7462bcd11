* Include inside .control after a tran and after setting settle_node, settle_from, settle_stop (the end of that tran), settle_window and settle_flat_mv; sets settle_us, overshoot_mv and final_v (nan with an error line where the node has not settled).
* The final value is the average over the last settle_window of the run, and it counts as final
* only where the node moves by no more than settle_flat_mv from peak to peak in that window. The settling time runs
* from settle_from to the moment the node last enters the 2% band round it, interpolated between
* the last sample outside and the next one.
set settle_us = nan
set overshoot_mv = nan
set final_v = nan

* FINAL VALUE
let settle_end = vecmax(time)
let settle_stop = $settle_stop
let settle_begin = settle_end - $settle_window
let settle_start = $settle_from
let settle_final = 0
let settle_peak = -1e30
meas tran settle_final avg v($settle_node) from=settle_begin to=settle_end
meas tran settle_peak max v($settle_node) from=settle_start to=settle_end
let settle_flat = $settle_flat_mv/1000
let settle_window_max = 1e30
let settle_window_min = -1e30
meas tran settle_window_max max v($settle_node) from=settle_begin to=settle_end
meas tran settle_window_min min v($settle_node) from=settle_begin to=settle_end
let settle_band = 0.02*abs(settle_final)

* LAST SAMPLE OUTSIDE THE BAND
let settle_error = abs(v($settle_node) - settle_final)
let settle_outside = (settle_error gt settle_band)*(time ge settle_start)
let settle_left = vecmax(settle_outside)
let settle_last = vecmax(time*settle_outside)
let settle_next = vecmin(time + (time le settle_last))
let settle_error_last = vecmax(settle_error*(time eq settle_last))
let settle_error_next = vecmax(settle_error*(time eq settle_next))

* CHECKS
* A node still outside the band inside the averaging window has not settled in this run, and
* its last crossing would only tell how long the run was, so it gets no figure. Nor does a
* node still moving by more than settle_flat_mv inside the window, whose average is not its
* final value, nor a run that stopped short of settle_stop, since its last window is not the
* end of the case.
let settle_valid = 0
let settle_valid = (settle_end ge 0.999999*settle_stop) and (settle_band gt 0) and (vecmax(settle_error ne settle_error) eq 0) and (settle_start lt settle_begin) and (settle_last lt settle_begin) and (settle_peak gt -1e30) and (settle_flat gt 0) and (settle_window_max - settle_window_min le settle_flat)
if settle_valid
  if settle_left
    let settle_time = settle_last - settle_start + (settle_next - settle_last)*(settle_error_last - settle_band)/(settle_error_last - settle_error_next)
  else
    let settle_time = 0
  end
  let settle_time_us = settle_time*1e6
  let settle_overshoot_mv = (settle_peak - settle_final)*1000
  set settle_us = "$&settle_time_us"
  set overshoot_mv = "$&settle_overshoot_mv"
  set final_v = "$&settle_final"
else
  echo "Error: v($settle_node) is missing, is not a number, is outside 2% of its final value or moves by more than $settle_flat_mv mV in the last $settle_window of a run that should end at $settle_stop"
end
