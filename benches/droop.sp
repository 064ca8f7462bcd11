ramrail load step droop, fast mode, 0.1 to 10 mA in 100 ns
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.param t_step=25u t_stop=30u
.csparam step_at={t_step} run_to={t_stop}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* 1 Tohm from every node to ground (rshunt), as in the start-up and stability benches: without it
* the slow corner's run stopped with "timestep too small" at VIN as VIN rose, on the OTA with its
* start-up boost (doc/notes, "Timestep too small at the supply node").
.option method=gear reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD STEP
* 0.1 mA from just after enable, so that the regulator settles at the lower load.
vload ctrl 0 pwl(0 0 3u 0 4u 0.1m {t_step} 0.1m {t_step+100n} 10m)
vmeter vout sink 0
xload sink 0 ctrl sram_sink

.control
save v(vout) i(vvin) i(vmeter)
tran 20n $&run_to
set droop_valid = 1

* BEFORE THE STEP
let before_from = step_at - 2u
let vout_before = 0
let iin_before = 0
let iload_before = 0
meas tran vout_before avg v(vout) from=$&before_from to=$&step_at
meas tran iin_before avg i(vvin) from=$&before_from to=$&step_at
meas tran iload_before avg i(vmeter) from=$&before_from to=$&step_at

* The rail must be regulating and flat before the step, because the droop is taken from it.
set band_node = vout
set band_min = 1.17
set band_max = 1.23
set band_from = $&before_from
set band_to = $&step_at
.include benches/inc/band.inc
if $band_inside eq 0
  set droop_valid = 0
end
let flat_low = vout_before - 2m
let flat_high = vout_before + 2m
set band_min = $&flat_low
set band_max = $&flat_high
.include benches/inc/band.inc
if $band_inside eq 0
  set droop_valid = 0
end

* AFTER THE STEP
let end_from = run_to - 1u
let one_after = step_at + 1u
let vout_min = 0
let vout_one = 0
let vout_end = 0
let iin_end = 0
let iload_end = 0
meas tran vout_min min v(vout) from=$&step_at to=$&run_to
meas tran vout_one find v(vout) at=$&one_after
meas tran vout_end avg v(vout) from=$&end_from to=$&run_to
meas tran iin_end avg i(vvin) from=$&end_from to=$&run_to
meas tran iload_end avg i(vmeter) from=$&end_from to=$&run_to

* CHECKS
* A rail still falling at the end of the run has not shown its minimum, so the run
* must end with VOUT back up by at least half of the droop, and with the full load.
let recovered = (vout_end - vout_min) gt 0.5*(vout_before - vout_min)
if recovered eq 0
  echo "Error: VOUT has not recovered from the step by the end of the run, so its minimum is not known"
  set droop_valid = 0
end
let loaded = (abs(iload_before - 0.1m) lt 1u) and (abs(iload_end - 10m) lt 0.1m)
if loaded eq 0
  echo "Error: the load did not step from 0.1 to 10 mA"
  set droop_valid = 0
end

* FIGURES
let quiescent = -iin_before - iload_before
let ground = -iin_end - iload_end - quiescent
if $droop_valid eq 1
  set figure_name = droop_mv
  let figure_value = (vout_before - vout_min)*1000
  .include benches/inc/figure.inc
  set figure_name = ground_ua
  let figure_value = ground*1e6
  .include benches/inc/figure.inc
  set figure_name = quiescent_before_ua
  let figure_value = quiescent*1e6
  .include benches/inc/figure.inc
  set figure_name = vout_before_mv
  let figure_value = vout_before*1000
  .include benches/inc/figure.inc
  set figure_name = vout_1us_mv
  let figure_value = vout_one*1000
  .include benches/inc/figure.inc
  set figure_name = vout_end_mv
  let figure_value = vout_end*1000
  .include benches/inc/figure.inc
else
  echo "Error: no droop figures, because the run does not show a settled rail before the step and its recovery after it"
end
.endc
.end
