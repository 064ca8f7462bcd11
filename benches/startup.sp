ramrail start-up from enable
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=5u t_mode=1 mode_after={fast} code=16
.param csram=100p iload_run=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* Trapezoidal integration, since with gear the transient stopped with
* "timestep too small" at VIN just after enable.
.option method=trap reltol=1e-4

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo
vctl ctl 0 pwl(0 0 {t_en} 0 {t_en+1u} {iload_run})
xload vout 0 ctl sram_sink

* CASES
* Zero load with 100 pF of SRAM is the slowest to settle after an overshoot,
* and zero load with no SRAM the quickest to overshoot; 1 mA is the trim load.
.control
save v(vout)
let worst = 0
let peak_worst = 0
foreach case 1 2 3
  if $case = 1
    alterparam csram = 100p
    alterparam iload_run = 0
  end
  if $case = 2
    alterparam csram = 0
    alterparam iload_run = 0
  end
  if $case = 3
    alterparam csram = 0
    alterparam iload_run = 1m
  end
  reset
  tran 20n 200u
  meas tran vfinal avg v(vout) from=190u to=200u
  meas tran vpeak max v(vout) from=5u to=200u
  let outside = abs(v(vout) - vfinal) > 0.02*vfinal
  let settle_us = (vecmax(time*outside) - 5u)*1e6
  let peak_mv = (vpeak - vfinal)*1000
  echo "case $case settle $&settle_us us overshoot $&peak_mv mV"
  if settle_us > worst
    let worst = settle_us
  end
  if peak_mv > peak_worst
    let peak_worst = peak_mv
  end
end
echo "settle_us = $&worst"
echo "overshoot_mv = $&peak_worst"

* VDDD ABSENT
alterparam vddd_run = 0
alterparam csram = 0
alterparam iload_run = 0
reset
tran 20n 30u
meas tran vstray max v(vout) from=5u to=30u
let stray_mv = vstray*1000
echo "vout_novddd_mv = $&stray_mv"
.endc
.end
