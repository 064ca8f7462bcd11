ramrail_buffer as a follower on the pass array, phase margin and follower error over the gate range
.param fast=1 level={vdd-0.03}
.param full_load={fast ? 10m : 1m}
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.csparam vin_run={vdd}
.csparam full_load_run={full_load}
.include cells/ramrail_bias.sp
.include cells/ramrail_pass.sp
.include cells/ramrail_levelshift.sp
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLIES
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
cvin vin 0 10n
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 10

* CONTROLS AT VDDD
ven en_s 0 {vddd}
ren en_s en 1k
vmode mode_s 0 {fast*vddd}
rmode mode_s mode 1k
xlsen vin vddd 0 en en_h en_l ramrail_levelshift
xlsmode vin vddd 0 mode mode_h mode_l ramrail_levelshift

* BIAS
xbias vin 0 vddd en_h mode_h ib_ota ib_buf iref_ab ib_fast enq_h ramrail_bias
xota_load ib_ota ib_ota vin vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; the OTA's bias diode

* FOLLOWER
* INP is the input and the pass gate returns to INN. VOUT is held at 1.2 V through
* 10 ohm, with 1 uF so that C_f ends on a quiet rail and the regulator's proportional
* path stays out of the follower's loop.
vinput input_s 0 {level}
rinput input_s inp 1k
xdut vin 0 inp vg vout vgb sa ib_buf iref_ab ib_fast enq_h ab ab ramrail_buffer
xpass vin 0 vg vout sa ramrail_pass
rhold vout hold 10
vhold hold 0 1.2
chold vout 0 1u

* PROBE
* The probe sits at the buffer output, ahead of both the pass gate and INN, so it also
* breaks the sense copy's own loop. With a probe on INN alone that loop stays inside
* the measured one, where at light load it can be unstable on its own, and a margin
* read from the crossover then says nothing about stability.
vloop vg vgb dc 0 ac 0
iloop 0 vgb dc 0 ac 0

* OPERATING POINT
* At the slow corner gmin and source stepping fail from any start but a near one, and
* so does Newton from the solution of a nearby level, while it converges at once from
* the end of a short power-up transient. Each level's operating point therefore starts
* from such a transient at that level, carried over in the carry parameters. VGB is
* left out, because a node set on both ends of a voltage source makes the matrix
* singular. HQ and TQ, the clamp nodes of the copy's branches, must be among them, or
* Newton fails where a clamp takes over.
.nodeset v(vin)={vdd} v(vddd)={vddd} v(en)={vddd} v(mode)={fast*vddd}
.nodeset v(en_h)={vdd} v(en_l)=0 v(mode_h)={fast*vdd} v(mode_l)={(1-fast)*vdd} v(enq_h)={vdd}
.nodeset v(xlsen.inb)=0 v(xlsen.na)=0 v(xlsen.nb)={vdd} v(xlsen.xa)={vdd} v(xlsen.xb)=0
.nodeset v(xlsmode.inb)={(1-fast)*vddd} v(xlsmode.na)={(1-fast)*vdd} v(xlsmode.nb)={fast*vdd}
.nodeset v(xlsmode.xa)={fast*vdd} v(xlsmode.xb)={(1-fast)*vdd}
.nodeset v(xbias.x)=0 v(xbias.pres)={vdd} v(xbias.enq_l)=0 v(xbias.ne)=0
.nodeset v(xbias.ng)=0.61 v(xbias.pg)={vdd-0.83} v(xbias.s)=0.027 v(xbias.sr)=0.053 v(xbias.rm)=0.026
.nodeset v(xbias.sw1)={vdd-0.05} v(xbias.sw2)={vdd-0.10} v(xbias.sw3)={vdd-0.16} v(xbias.sw4)={vdd-0.23}
.nodeset v(xbias.sw5)={vdd-0.30} v(xbias.sw6)={vdd-0.39} v(xbias.sw7)={vdd-0.51}
.nodeset v(ib_ota)={vdd-1.03} v(ib_buf)={vdd-0.73} v(iref_ab)={vdd-0.76} v(ib_fast)={vdd-0.73}
.param carry_inp={level} carry_vg={level} carry_vout=1.2 carry_sa=0.05 carry_ab=0.77
.param carry_gp={vdd-0.69} carry_gn=0.64 carry_nref=0.76 carry_mira=0.54 carry_pa={vdd-0.11}
.param carry_xl=0.17 carry_xr=0.18 carry_yl={vdd-0.1} carry_yr={vdd-0.1}
.param carry_td={vdd-0.6} carry_tp={vdd} carry_tpb={vdd} carry_tns={level-0.76} carry_tnsb={level-0.76} carry_hq=0 carry_tq=0
.nodeset v(inp)={carry_inp} v(vg)={carry_vg} v(vout)={carry_vout} v(sa)={carry_sa} v(ab)={carry_ab}
.nodeset v(xdut.gp)={carry_gp} v(xdut.gn)={carry_gn} v(xdut.nref)={carry_nref} v(xdut.mira)={carry_mira}
.nodeset v(xdut.pa)={carry_pa} v(xdut.xl)={carry_xl} v(xdut.xr)={carry_xr} v(xdut.yl)={carry_yl}
.nodeset v(xdut.yr)={carry_yr} v(xdut.td)={carry_td} v(xdut.tp)={carry_tp} v(xdut.tns)={carry_tns}
.nodeset v(xdut.tpb)={carry_tpb} v(xdut.tnsb)={carry_tnsb}
.nodeset v(xdut.hq)={carry_hq} v(xdut.tq)={carry_tq}

.control
set carried_nodes = ( inp vg vout sa ab xdut.gp xdut.gn xdut.nref xdut.mira xdut.pa )
set carried_nodes = ( $carried_nodes xdut.xl xdut.xr xdut.yl xdut.yr xdut.td xdut.tp xdut.tpb xdut.tns xdut.tnsb xdut.hq xdut.tq )
set carried_params = ( carry_inp carry_vg carry_vout carry_sa carry_ab carry_gp carry_gn carry_nref carry_mira carry_pa )
set carried_params = ( $carried_params carry_xl carry_xr carry_yl carry_yr carry_td carry_tp carry_tpb carry_tns carry_tnsb carry_hq carry_tq )

set margins = ( )
set errors = ( )
set reached = ( )
set unread = 0

* GATE RANGE, TOP DOWN
* A negative entry is an offset from VIN.
foreach entry -0.03 -0.15 -0.3 1.4 1.3 1.25 1.2 1.15 1.1 1.05 1.0 0.95 0.9 0.8 0.7 0.65 0.6 0.55 0.5 0.45
  let point_level = $entry
  if point_level lt 0
    let point_level = vin_run + $entry
  end
  alterparam level = $&point_level

  * SEED
  * A 20 ns step, since with 50 ns one seed at tt stopped at its initial timepoint with the
  * buffer extracted.
  reset
  tran 20n 20u uic
  let slot = 1
  foreach carry_node $carried_nodes
    set carry_param = $carried_params[$&slot]
    let carry_value = v($carry_node)[length(time) - 1]
    alterparam $carry_param = $&carry_value
    let slot = slot + 1
  end
  destroy all
  reset

  * Without this, a level that finds no operating point would silently take one from
  * a transient, so the failure is left to stop the run.
  optran 1 1 1 0 10u 0
  op
  let point_valid = 0
  let point_valid = (length(v(vg)) eq 1)
  if point_valid eq 0
    echo "Error: no operating point at the input level $&point_level V"
    set unread = 1
    break
  end

  * LOAD OF THE POINT
  * A level that asks the pass device for more than 1.2 times the mode's full load is
  * outside the regulator's range. Its gate is reported, and its loop is not measured.
  * Every lower level asks for more, so the sweep ends there.
  let point_error = (v(vg) - v(inp))*1000
  let point_gate = v(vg)
  let point_load = i(vhold)*1000
  set point_error = "$&point_error"
  set point_gate = "$&point_gate"
  set point_load = "$&point_load"
  if point_load gt 1200*full_load_run
    echo "level $&point_level gate $point_gate load_ma $point_load beyond full load, not measured"
    destroy all
    break
  end
  set errors = ( $errors $point_error )
  set reached = ( $reached $point_gate )

  * LOOP BELOW 0 DB
  * The shared include stops the run where a loop never reaches 0 dB, which near the top
  * rail the follower may not. Such a loop needs no margin, so it is found first with
  * the include's own ratios and left out.
  alter @vloop[acmag] = 1
  alter @iloop[acmag] = 0
  ac dec 20 1k 5g
  let check_tv = -v(vgb)/v(vg)
  set check_plot = $curplot
  alter @vloop[acmag] = 0
  alter @iloop[acmag] = 1
  ac dec 20 1k 5g
  alter @iloop[acmag] = 0
  let check_iy = -i(vloop)
  let check_ti = (1 - check_iy)/check_iy
  let check_tv = {$check_plot}.check_tv
  let check_peak = vecmax(db((check_tv*check_ti - 1)/(check_tv + check_ti + 2)))
  if check_peak le 0
    echo "level $&point_level gate $point_gate load_ma $point_load error_mv $point_error loop below 0 dB, at most $&check_peak dB"
    destroy all
    continue
  end

  set loop_sweep = ( dec 20 1k 5g )
  set loop_probe = vloop
  set loop_inject = iloop
  set loop_input = vg
  set loop_driven = vgb
  .include benches/inc/tian.inc

  * EVERY CROSSOVER
  * The loop gain can rise above 0 dB again after its first crossover, once its phase
  * has turned past -360 deg, and the last crossover alone then reads a large negative
  * margin. Each crossover is read against the nearest odd multiple of 180 deg instead,
  * and the loop counts as unstable where its phase passes such a multiple above 0 dB,
  * or where it is positive feedback above 0 dB at the bottom of the sweep.
  set point_margin = nan
  if $loop_pm_deg eq $loop_pm_deg
    let span = length(loop_db) - 1
    let gain_low = loop_db[0,span-1]
    let gain_high = loop_db[1,span]
    let phase_low = loop_phase[0,span-1]
    let phase_high = loop_phase[1,span]
    let crossing = (gain_low gt 0) ne (gain_high gt 0)
    let share = gain_low/(gain_low - gain_high + (gain_low eq gain_high))
    let phase_cross = phase_low + share*(phase_high - phase_low)
    let distance = abs(phase_cross + 180 - 360*floor((phase_cross + 180)/360 + 0.5))
    let closest = vecmin(crossing*distance + (1 - crossing)*1000)
    let turn_low = floor((phase_low + 180)/360)
    let turn_high = floor((phase_high + 180)/360)
    let turn_phase = 360*(turn_low + (turn_high gt turn_low)) - 180
    let turn_share = (turn_phase - phase_low)/(phase_high - phase_low + (phase_high eq phase_low))
    let turn_gain = gain_low + turn_share*(gain_high - gain_low)
    let turns = span*mean((turn_high - turn_low)*(turn_gain gt 0))
    let positive_start = (loop_phase[0] lt -135) and (loop_db[0] gt 0)
    let point_margin = closest
    if (turns ne 0) or positive_start
      let point_margin = -closest
    end
    set point_margin = "$&point_margin"
  end
  set margins = ( $margins $point_margin )
  echo "level $&point_level gate $point_gate load_ma $point_load error_mv $point_error crossover_hz $loop_fc_hz margin_deg $point_margin"
  destroy all
end

* WORST OVER THE RANGE
if $unread eq 0
  set worst_values = ( $margins )
  .include benches/inc/worst.inc
  set figure_name = pm_deg
  let figure_value = $worst_low
  .include benches/inc/figure.inc

  set worst_values = ( $errors )
  .include benches/inc/worst.inc
  let error_extreme = $worst_high
  if abs($worst_low) gt abs($worst_high)
    let error_extreme = $worst_low
  end
  set figure_name = follow_error_mv
  let figure_value = error_extreme
  .include benches/inc/figure.inc

  set worst_values = ( $reached )
  .include benches/inc/worst.inc
  set figure_name = gate_lowest_v
  let figure_value = $worst_low
  .include benches/inc/figure.inc
  set figure_name = gate_highest_v
  let figure_value = $worst_high
  .include benches/inc/figure.inc
end
.endc
.end
