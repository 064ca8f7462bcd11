ramrail start-up at no load, then the first load, on mismatch samples
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=5u t_mode=1 mode_after={fast} fast=1 code=16 csram=0
.param t_load=50u
.csparam noload_from={t_en+40u}
.csparam noload_to={t_en+45u}
.csparam loaded_from={t_load+25u}
.csparam loaded_to={t_load+30u}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* As in the start-up bench, whose no-load start this is: trapezoidal integration, with
* 1 Tohm from every node to ground (doc/notes, "Timestep too small at the supply node").
.option method=trap reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD
* Nothing but the 50 pF on chip until t_load; the sink then ramps to 1 mA, the trim load,
* in 5 us.
vload ctrl 0 pwl(0 0 {t_load} 0 {t_load+5u} 1m)
vmeter vout sink 0
xload sink 0 ctrl sram_sink

.control
save v(vout) v(ctrl) i(vmeter)
tran 20n $&loaded_to
set noload_valid = 1

* AT NO LOAD
* 40 to 45 us after enable, where a regulating start has settled twice over.
let vout_noload = 1e30
let iload_noload = 1e30
meas tran vout_noload avg v(vout) from=$&noload_from to=$&noload_to
meas tran iload_noload avg i(vmeter) from=$&noload_from to=$&noload_to

* AT 1 MA
* 20 to 25 us after the load reaches 1 mA.
let vout_loaded = 1e30
let ctrl_loaded = 1e30
meas tran vout_loaded avg v(vout) from=$&loaded_from to=$&loaded_to
meas tran ctrl_loaded avg v(ctrl) from=$&loaded_from to=$&loaded_to

* A measure that fails keeps the value set here, so a missing node voids the run.
set measured = 1
foreach reading vout_noload iload_noload vout_loaded ctrl_loaded
  if abs($reading) ge 1e30
    set measured = 0
  end
end
if $measured eq 0
  echo "Error: a measure of the no-load bench found no value"
  set noload_valid = 0
else
  echo "levels: vout at no load $&vout_noload V, at 1 mA $&vout_loaded V"
end

* SETTLED
* At 1 mA the rail must regulate, within the band that the release bench asks before its
* step, so that a regulator that never starts cannot pass with two equal levels. Each
* window's VOUT stays within 1 mV of its average, so both levels are DC states and not
* points on a slow recovery. A rail held far from 1.2 V at no load may be flat as well,
* which the comparison below then shows.
if $measured eq 1
  set band_node = vout
  set band_min = 1.17
  set band_max = 1.23
  set band_from = $&loaded_from
  set band_to = $&loaded_to
  .include benches/inc/band.inc
  if $band_inside eq 0
    echo "Error: VOUT does not regulate at 1 mA"
    set noload_valid = 0
  end
  set band_node = vout
  let flat_low = vout_noload - 1m
  let flat_high = vout_noload + 1m
  set band_min = $&flat_low
  set band_max = $&flat_high
  set band_from = $&noload_from
  set band_to = $&noload_to
  .include benches/inc/band.inc
  if $band_inside eq 0
    echo "Error: VOUT is not settled at no load"
    set noload_valid = 0
  end
  let flat_low = vout_loaded - 1m
  let flat_high = vout_loaded + 1m
  set band_min = $&flat_low
  set band_max = $&flat_high
  set band_from = $&loaded_from
  set band_to = $&loaded_to
  .include benches/inc/band.inc
  if $band_inside eq 0
    echo "Error: VOUT is not settled at 1 mA"
    set noload_valid = 0
  end
end

* LOAD
* No current leaves the rail at no load, and the sink's setting is 1 mA in the second
* window; a rail that has collapsed there cannot deliver it, so only the setting is read.
if $measured eq 1
  let unloaded = (abs(iload_noload) lt 10n) and (abs(ctrl_loaded - 1m) lt 1u)
  if unloaded eq 0
    echo "Error: the load is not 0 mA and then 1 mA"
    set noload_valid = 0
  end
end

* FIGURES
if $noload_valid eq 1
  set figure_name = noload_shift_mv
  let figure_value = abs(vout_noload - vout_loaded)*1000
  .include benches/inc/figure.inc
  set figure_name = vout_noload_mv
  let figure_value = vout_noload*1000
  .include benches/inc/figure.inc
  set figure_name = vout_loaded_mv
  let figure_value = vout_loaded*1000
  .include benches/inc/figure.inc
else
  echo "Error: no no-load figures, because the run does not show a settled rail at no load and at 1 mA, with those loads"
end
.endc
.end
