ramrail start-up from enable, after an EN cycle and after a MODE change
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16
.param csram=100p iload_run=0 gate_low=0 gate_first=0
.csparam mode_other={1 - fast}
.csparam mode_run={fast}
.csparam gate_run={gate_first}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* Trapezoidal integration, since with gear the transient stopped with
* "timestep too small" at VIN just after enable. With trap alone it stopped the
* same way at tt in fast mode, 8.8 us after enable with 100 pF; 1 Tohm from every
* node to ground (rshunt) carried that run through (doc/notes, "Timestep too small
* at the supply node").
.option method=trap reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo
vctl ctl 0 pwl(0 0 {t_en} 0 {t_en+1u} {iload_run})
xload vout 0 ctl sram_sink

* GATE HOLD
* gate_low = 1 holds the pass gate at ground until EN rises, for the start from a gate at
* ground. Otherwise the switch stays open (1 Tohm) for the whole run.
vhold hold 0 pwl(0 {gate_low} {t_en} {gate_low} {t_en+2n} 0)
shold xdut.vg 0 hold 0 gate_hold
.model gate_hold sw vt=0.5 vh=0.2 ron=10 roff=1e12

.control
save v(vout)
set settle_node = vout
set settle_window = 5u
set settle_flat_mv = 1
set settles = ( )
set overshoots = ( )
* The mode as given, kept as text, since the case vddd_late alters fast and every csparam
* follows it at the next reset.
set mode_given = $&mode_run
set mode_flipped = $&mode_other

* CASES
* Zero load with 100 pF of SRAM is the slowest to settle after an overshoot, zero load with
* no SRAM the quickest to overshoot, and 1 mA, with and without SRAM, is the trim load.
* In the case vddd_late VDDD arrives 4 us after VIN, MODE takes its level once VDDD is up
* and EN rises 1 us later; with MODE high from time zero, above a VDDD still at ground,
* the transient stopped with "timestep too small" at VIN in fast mode. Each run
* ends 60 us after its event, and the final value is the average over its last 5 us,
* where VOUT must move by no more than 1 mV; by then the slow loop (time constant at most
* 7 us) has settled. The EN cycle and the MODE change come 20 us after enable, where the
* first start must have settled.
* The start from a gate at ground (gate_first = 1) runs alone, at zero load with 100 pF,
* where VOUT has the least current to pull it down from VIN (doc/notes, "Start with the
* gate at ground").
if gate_run eq 1
  set cases = ( 4 )
else
  set cases = ( 1 2 3 7 8 5 6 )
end
foreach case $cases
  alterparam csram = 0
  alterparam iload_run = 0
  alterparam gate_low = 0
  alterparam t_en = 2u
  alterparam t_vddd = 0
  alterparam t_en_off = 1
  alterparam t_en_on = 2
  alterparam t_mode = 1
  alterparam fast = $mode_given
  alterparam mode_after = $mode_given
  set settle_from = 2u
  set settle_stop = 62u
  if $case eq 1
    set case_name = noload
  end
  if $case eq 2
    set case_name = sram
    alterparam csram = 100p
  end
  if $case eq 3
    set case_name = load_1ma
    alterparam iload_run = 1m
  end
  if $case eq 4
    set case_name = gate_low
    alterparam csram = 100p
    alterparam gate_low = 1
  end
  if $case eq 5
    set case_name = en_cycle
    alterparam iload_run = 1m
    alterparam t_en_off = 22u
    alterparam t_en_on = 27u
    set settle_from = 27u
    set settle_stop = 87u
  end
  if $case eq 6
    set case_name = mode
    alterparam iload_run = 1m
    alterparam t_mode = 22u
    alterparam mode_after = $mode_flipped
    set settle_from = 22u
    set settle_stop = 82u
  end
  if $case eq 7
    set case_name = load_1ma_sram
    alterparam iload_run = 1m
    alterparam csram = 100p
  end
  if $case eq 8
    set case_name = vddd_late
    alterparam iload_run = 1m
    alterparam t_vddd = 4u
    alterparam t_en = 6u
    alterparam fast = 0
    alterparam t_mode = 5u
    set settle_from = 6u
    set settle_stop = 66u
  end
  reset
  tran 20n $settle_stop
  .include benches/inc/settle.inc

  set figure_name = settle_{$case_name}_us
  let figure_value = $settle_us
  .include benches/inc/figure.inc
  set figure_name = overshoot_{$case_name}_mv
  let figure_value = $overshoot_mv
  .include benches/inc/figure.inc
  set settles = ( $settles $settle_us )
  if $case lt 5
    set overshoots = ( $overshoots $overshoot_mv )
  end
  if $case gt 6
    set overshoots = ( $overshoots $overshoot_mv )
  end
end

* WORST CASE
* The start from a gate at ground has its own row.
if gate_run eq 0
  set worst_values = ( $settles )
  .include benches/inc/worst.inc
  set figure_name = settle_us
  let figure_value = $worst_high
  .include benches/inc/figure.inc
  set worst_values = ( $overshoots )
  .include benches/inc/worst.inc
  set figure_name = overshoot_mv
  let figure_value = $worst_high
  .include benches/inc/figure.inc

  * VDDD ABSENT
  alterparam vddd_run = 0
  alterparam csram = 0
  alterparam iload_run = 0
  alterparam gate_low = 0
  alterparam t_en = 2u
  alterparam t_vddd = 0
  alterparam t_mode = 1
  reset
  tran 20n 20u
  meas tran vstray max v(vout) from=2u to=20u
  set figure_name = vout_novddd_mv
  let figure_value = vstray*1000
  .include benches/inc/figure.inc
end
.endc
.end
