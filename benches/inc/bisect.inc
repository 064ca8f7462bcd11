* Include inside .control after setting bisect_source, bisect_center, bisect_span, bisect_steps, bisect_tran, bisect_time, bisect_output and bisect_supply; destroys every plot and leaves the vector bisect_offset_mv in the const plot (absent, with an error line, where a trial could not be read).
* The input difference d = INP - INN is set by giving bisect_source, on INN, the value
* bisect_center - d. An output above half of bisect_supply at bisect_time means d is above the
* offset. The search starts from +-bisect_span and halves it bisect_steps times.
destroy all
unlet bisect_offset_mv
unset bisect_unread
let bisect_low = -$bisect_span
let bisect_high = $bisect_span

repeat $bisect_steps
  let bisect_trial = (bisect_low + bisect_high) / 2
  alter $bisect_source dc = $bisect_center - bisect_trial
  tran $bisect_tran
  let bisect_decided = -1e30
  let bisect_logic = -1e30
  meas tran bisect_decided find v($bisect_output) at=$bisect_time
  meas tran bisect_logic find v($bisect_supply) at=$bisect_time
  let bisect_read = 0
  let bisect_read = (bisect_decided gt -1e30) and (bisect_logic gt 0) and (bisect_decided eq bisect_decided) and (bisect_logic eq bisect_logic)
  if bisect_read
    if bisect_decided gt bisect_logic / 2
      let bisect_high = bisect_trial
    else
      let bisect_low = bisect_trial
    end
  else
    set bisect_unread
  end
  destroy all
end

if $?bisect_unread
  echo "Error: the output v($bisect_output) or the logic supply v($bisect_supply) could not be read at $bisect_time"
else
  let bisect_offset_mv = 1000 * (bisect_low + bisect_high) / 2
end
