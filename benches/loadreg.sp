ramrail load regulation, fast mode, 0 to 10 mA
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.param t_ramp=50u t_stop=82u
.csparam ramp_at={t_ramp} run_to={t_stop}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* 1 Tohm from every node to ground (rshunt), as in the start-up and stability benches: without it
* the slow corner's run stopped with "timestep too small" at VIN as VIN rose, on the OTA with its
* start-up boost (doc/notes, "Timestep too small at the supply node").
.option method=gear reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD
* No load from enable, then a 5 us ramp to 10 mA, which stays clear of a droop. Each
* plateau lasts about six time constants of the slow loop and is read over its last 2 us.
vctl ctl 0 pwl(0 0 {t_ramp} 0 {t_ramp+5u} 10m)
vmeter vout sink 0
xload sink 0 ctl sram_sink

.control
* Both points come from one transient from power-up, since gmin and source stepping fail
* with both loops closed. It costs about as much as two transient operating points and
* shows whether each plateau has settled.
save v(vout) i(vmeter) v(vin) v(xdut.xcore.fb) v(xdut.xcore.ib_ota) v(xdut.xcore.ib_buf) v(xdut.xcore.iref_ab)
tran 20n $&run_to
set plateau_valid = 1
let plateau_levels = vector(2)

* PLATEAUS
foreach plateau 1 2
  if $plateau eq 1
    let plateau_to = ramp_at
    let plateau_load = 0
  else
    let plateau_to = run_to
    let plateau_load = 10m
  end
  let plateau_from = plateau_to - 2u
  let plateau_vout = 0
  let plateau_iload = -1
  let plateau_vin = 0
  meas tran plateau_vout avg v(vout) from=$&plateau_from to=$&plateau_to
  meas tran plateau_iload avg i(vmeter) from=$&plateau_from to=$&plateau_to
  meas tran plateau_vin avg v(vin) from=$&plateau_from to=$&plateau_to
  set band_from = $&plateau_from
  set band_to = $&plateau_to

  * The rail regulates and stays within 0.1 mV, FB sits within 5 mV of VREF, and every
  * bias branch conducts, or the plateau is not the settled state.
  set band_node = vout
  set band_min = 1.17
  set band_max = 1.23
  .include benches/inc/band.inc
  set plateau_inside = $band_inside
  let flat_low = plateau_vout - 0.1m
  let flat_high = plateau_vout + 0.1m
  set band_min = $&flat_low
  set band_max = $&flat_high
  .include benches/inc/band.inc
  set plateau_inside = ( $plateau_inside $band_inside )
  set band_node = xdut.xcore.fb
  set band_min = 0.595
  set band_max = 0.605
  .include benches/inc/band.inc
  set plateau_inside = ( $plateau_inside $band_inside )
  let branch_high = plateau_vin - 0.3
  set band_min = 0
  set band_max = $&branch_high
  foreach branch ib_ota ib_buf iref_ab
    set band_node = xdut.xcore.$branch
    .include benches/inc/band.inc
    set plateau_inside = ( $plateau_inside $band_inside )
  end
  foreach inside $plateau_inside
    if $inside eq 0
      set plateau_valid = 0
    end
  end
  let loaded = abs(plateau_iload - plateau_load) lt 0.01m
  if loaded eq 0
    echo "Error: the load on plateau $plateau is not its set value"
    set plateau_valid = 0
  end
  let plateau_index = $plateau - 1
  let plateau_levels[plateau_index] = plateau_vout
end

* FIGURES
if $plateau_valid eq 1
  let vout_zero = plateau_levels[0]
  let vout_full = plateau_levels[1]
  set figure_name = loadreg_mv
  let figure_value = abs(vout_zero - vout_full)*1000
  .include benches/inc/figure.inc
  set figure_name = vout_zero_mv
  let figure_value = vout_zero*1000
  .include benches/inc/figure.inc
  set figure_name = vout_full_mv
  let figure_value = vout_full*1000
  .include benches/inc/figure.inc
else
  echo "Error: no load regulation figure, because a plateau is not the settled, regulating state"
end
.endc
.end
