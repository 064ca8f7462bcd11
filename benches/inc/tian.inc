* Include inside .control after setting loop_probe, loop_inject, loop_input, loop_driven and loop_sweep; sets loop_fc_hz, loop_pm_deg and loop_gain_db (nan with an error line where the loop cannot be measured).
* loop_probe is the series 0 V source with its + node on loop_input, the node that feeds the loop,
* and its - node on loop_driven, the node that the loop drives. loop_inject is the shunt current
* source from ground into loop_driven. Both must be defined with ac 0, and both end at ac 0.
set loop_fc_hz = nan
set loop_pm_deg = nan
set loop_gain_db = nan

* VOLTAGE INJECTION
alter @{$loop_probe}[acmag] = 1
alter @{$loop_inject}[acmag] = 0
ac $loop_sweep
let loop_tv = -v($loop_driven)/v($loop_input)
set loop_vplot = $curplot

* CURRENT INJECTION
alter @{$loop_probe}[acmag] = 0
alter @{$loop_inject}[acmag] = 1
ac $loop_sweep
alter @{$loop_inject}[acmag] = 0
let loop_iy = -i($loop_probe)
let loop_ti = (1 - loop_iy)/loop_iy
let loop_tv = {$loop_vplot}.loop_tv
let loop_gain = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)

* MAGNITUDE AND PHASE
* The phase is continuous from the bottom of the sweep, with its first point moved into
* (-270, 90] deg. A loop that is positive feedback at low frequency then reads -180 deg, and
* a crossover past -180 deg gives a negative margin instead of wrapping to a large one.
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_phase = loop_phase + 360*floor((90 - loop_phase[0])/360)

* CROSSOVER
* A failed meas leaves the vector as it was, so each result is seeded with a value it cannot take.
let loop_fc = -1
let loop_phase_fc = 1000
meas ac loop_fc when loop_db=0 fall=last
meas ac loop_phase_fc find loop_phase at=loop_fc
let loop_top_db = loop_db[length(loop_db) - 1]
let loop_pm = 180 + loop_phase_fc

* CHECKS
let loop_valid = 0
let loop_valid = (loop_fc gt 0) and (abs(loop_phase_fc) lt 1000) and (loop_top_db lt 0) and (loop_pm eq loop_pm) and (loop_db[0] eq loop_db[0])
if loop_valid
  set loop_fc_hz = "$&loop_fc"
  set loop_pm_deg = "$&loop_pm"
  let loop_low_db = loop_db[0]
  set loop_gain_db = "$&loop_low_db"
else
  echo "Error: no loop crossover through $loop_probe, or the loop gain is still above 0 dB at the top of the sweep"
end
