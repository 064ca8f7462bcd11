ramrail load step and release, fast mode, 0.1 to 10 mA and back to 0.1 mA in 100 ns
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=5u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.param t_step=50u t_release=65u t_stop=85.1u
.csparam step_at={t_step} release_at={t_release} run_to={t_stop}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD STEP AND RELEASE
* The droop row's event, then the load back at 0.1 mA for 20 us.
vload ctrl 0 pwl(0 0 3u 0 4u 0.1m {t_step} 0.1m {t_step+100n} 10m {t_release} 10m {t_release+100n} 0.1m)
vmeter vout sink 0
xload sink 0 ctrl sram_sink

.control
save v(vout) v(xdut.vg) v(ctrl) i(vmeter)
tran 20n $&run_to
set release_valid = 1

* BEFORE THE STEP
let before_from = step_at - 2u
let vout_before = 1e30
let iload_before = 1e30
meas tran vout_before avg v(vout) from=$&before_from to=$&step_at
meas tran iload_before avg i(vmeter) from=$&before_from to=$&step_at

* The rail must be regulating and flat before the step, since the error is taken from it.
set band_node = vout
set band_min = 1.17
set band_max = 1.23
set band_from = $&before_from
set band_to = $&step_at
.include benches/inc/band.inc
if $band_inside eq 0
  set release_valid = 0
end
let flat_low = vout_before - 2m
let flat_high = vout_before + 2m
set band_min = $&flat_low
set band_max = $&flat_high
.include benches/inc/band.inc
if $band_inside eq 0
  set release_valid = 0
end

* AT FULL LOAD
let full_from = release_at - 1u
let vout_full = 1e30
let ctrl_full = 1e30
meas tran vout_full avg v(vout) from=$&full_from to=$&release_at
meas tran ctrl_full avg v(ctrl) from=$&full_from to=$&release_at

* AFTER THE RELEASE
* The last microsecond of the run ends 20 us after the load is back at 0.1 mA.
let after_from = run_to - 1u
let vout_after = 1e30
let vg_after = 1e30
let iload_after = 1e30
meas tran vout_after avg v(vout) from=$&after_from to=$&run_to
meas tran vg_after avg v(xdut.vg) from=$&after_from to=$&run_to
meas tran iload_after avg i(vmeter) from=$&after_from to=$&run_to

* A measure that fails keeps the value set here, so a missing node voids the run.
set measured = 1
foreach reading vout_before iload_before vout_full ctrl_full vout_after vg_after iload_after
  if abs($reading) ge 1e30
    set measured = 0
  end
end
if $measured eq 0
  echo "Error: a measure of the release bench found no value"
  set release_valid = 0
end

* CHECKS
* A rail that collapses at full load cannot deliver the 10 mA, so the sink's setting is
* checked there and its current only where the rail stands.
let loaded = (abs(iload_before - 0.1m) lt 1u) and (abs(ctrl_full - 10m) lt 0.1m) and (abs(iload_after - 0.1m) lt 1u)
if loaded eq 0
  echo "Error: the load did not step from 0.1 to 10 mA and back to 0.1 mA"
  set release_valid = 0
end

* FIGURES
if $release_valid eq 1
  set figure_name = release_error_mv
  let figure_value = abs(vout_after - vout_before)*1000
  .include benches/inc/figure.inc
  set figure_name = vout_before_mv
  let figure_value = vout_before*1000
  .include benches/inc/figure.inc
  set figure_name = vout_full_mv
  let figure_value = vout_full*1000
  .include benches/inc/figure.inc
  set figure_name = vout_after_mv
  let figure_value = vout_after*1000
  .include benches/inc/figure.inc
  set figure_name = vg_after_mv
  let figure_value = vg_after*1000
  .include benches/inc/figure.inc
else
  echo "Error: no release figures, because the run does not show a settled rail before the step or the load's full cycle"
end
.endc
.end
