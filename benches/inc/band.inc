* Include inside .control after a tran and after setting band_node, band_min, band_max, band_from and band_to; sets band_inside to 1 where the run reaches band_to and v(band_node) stays within band_min to band_max over that window, and to 0 with an error line where it does not.
set band_inside = 0
let band_lowest = -1e30
let band_highest = 1e30
meas tran band_lowest min v($band_node) from=$band_from to=$band_to
meas tran band_highest max v($band_node) from=$band_from to=$band_to
let band_end = vecmax(time)
let band_ok = 0
let band_ok = (band_end ge 0.999999*$band_to) and (band_lowest ge $band_min) and (band_highest le $band_max)
if band_ok
  set band_inside = 1
else
  echo "Error: v($band_node) leaves $band_min to $band_max V between $band_from and $band_to s, or the run ends before"
end
