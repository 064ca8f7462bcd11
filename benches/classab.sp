ramrail_buffer class-AB quiescent current and minimum current of the inactive output device
.param fast=1 level={vdd-0.03} rdown=1g rup=1g no_load=5u
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.csparam vin_run={vdd}
.csparam no_load_run={no_load}
.include cells/ramrail_bias.sp
.include cells/ramrail_pass.sp
.include cells/ramrail_levelshift.sp
* 100 Gohm from every node and an absolute tolerance of 10 pA let the extracted buffer's
* operating point converge at the slow corner, where gmin and source stepping failed
* without them. Both are small against the microamperes measured.
.option method=gear reltol=1e-4 rshunt=1e11 abstol=1e-11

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
* The buffer follows INP with INN on the pass gate. With INP at VIN the output PMOS
* drives the gate to the top rail. The quiescent state is the gate at which the pass
* device carries the divider's 5 uA, as in the regulator at no load, and there
* 4.7 kohm to VSS makes the output PMOS source about 0.3 mA and 2.2 kohm to VIN makes
* the output NMOS sink about 0.2 mA.
vinput input_s 0 {level}
rinput input_s inp 1k
xdut vin 0 inp vg vout vg sa ib_buf iref_ab ib_fast enq_h ab ab ramrail_buffer
xpass vin 0 vg vout sa ramrail_pass
rhold vout hold 10
vhold hold 0 1.2
chold vout 0 1u
rdown vg 0 {rdown}
rup vin vg {rup}

* OPERATING POINT
* At the slow corner gmin and source stepping fail from any start but a near one, and
* so does Newton from the solution of a nearby state, while it converges at once from
* the end of a short power-up transient.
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
let kab = 4
set carried_nodes = ( inp vg vout sa ab xdut.gp xdut.gn xdut.nref xdut.mira xdut.pa )
set carried_nodes = ( $carried_nodes xdut.xl xdut.xr xdut.yl xdut.yr xdut.td xdut.tp xdut.tpb xdut.tns xdut.tnsb xdut.hq xdut.tq )
set carried_params = ( carry_inp carry_vg carry_vout carry_sa carry_ab carry_gp carry_gn carry_nref carry_mira carry_pa )
set carried_params = ( $carried_params carry_xl carry_xr carry_yl carry_yr carry_td carry_tp carry_tpb carry_tns carry_tnsb carry_hq carry_tq )

* STATES
* Every state is a plain operating point that starts from the end of a short power-up
* transient in its own state. State 1 is the top rail, and the gate then comes down by
* 0.05 V a state from just below VIN until the pass device passes no load, where it
* takes the sourcing load and then the sinking one.
set pmos_ua = ( )
set nmos_ua = ( )
set nref_ua = ( )
set pass_ua = ( )
set gates = ( )
set unread = 0
set reached = 0
foreach state 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  if $state eq 1
    let state_level = vin_run
  end
  if $state eq 2
    let state_level = vin_run - 0.03
  end
  if ($state gt 2) and ($reached eq 0)
    let state_level = state_level - 0.05
  end
  if $reached eq 1
    alterparam rdown = 4.7k
  end
  if $reached eq 2
    alterparam rdown = 1g
    alterparam rup = 2.2k
  end
  alterparam level = $&state_level

  * SEED
  * 40 us, since a 20 us seed left some states of the extracted buffer short of the
  * operating point that Newton then finds.
  reset
  tran 50n 40u uic
  let slot = 1
  foreach carry_node $carried_nodes
    set carry_param = $carried_params[$&slot]
    let carry_value = v($carry_node)[length(time) - 1]
    alterparam $carry_param = $&carry_value
    let slot = slot + 1
  end
  destroy all
  reset

  * Without this, a state that finds no operating point would silently take one from
  * a transient, so the failure is left to stop the run.
  optran 1 1 1 0 10u 0
  op
  let state_valid = 0
  let state_valid = (length(v(vg)) eq 1)
  if state_valid eq 0
    echo "Error: no operating point in the state $state"
    set unread = 1
    break
  end

  let state_pmos = @n.xdut.xmop.nsg13_hv_pmos[ids]*1e6
  let state_nmos = @n.xdut.xmon.nsg13_hv_nmos[ids]*1e6
  let state_nref = @n.xdut.xmnref.nsg13_hv_nmos[ids]*1e6
  let state_pass = i(vhold)*1e6
  let state_gate = v(vg)
  let past_no_load = state_pass ge no_load_run*1e6
  set pmos_ua = ( $pmos_ua $&state_pmos )
  set nmos_ua = ( $nmos_ua $&state_nmos )
  set nref_ua = ( $nref_ua $&state_nref )
  set pass_ua = ( $pass_ua $&state_pass )
  set gates = ( $gates $&state_gate )
  set past_no_load = "$&past_no_load"
  echo "state $state gate $&state_gate pass_ua $&state_pass output_pmos_ua $&state_pmos output_nmos_ua $&state_nmos nref_ua $&state_nref"
  destroy all

  if $reached ge 1
    let next_reached = $reached + 1
    set reached = "$&next_reached"
  end
  if $reached eq 3
    break
  end
  if ($state gt 1) and ($reached eq 0) and ($past_no_load eq 1)
    set reached = 1
    set quiescent = $state
  end
end
if ($unread eq 0) and ($reached ne 3)
  echo "Error: the pass device never reached its no-load current of $&no_load_run A"
  set unread = 1
end

* FIGURES
* The quiescent state is interpolated in the logarithm of the pass current between the
* two states on either side of no load. I_REF is the current into the NREF diode,
* which takes the copy's added current as well, so at no load it is close to the
* bias's I_REF.
if $unread eq 0
  let below = $quiescent - 1
  set below = "$&below"
  let pass_below = $pass_ua[$below]
  if pass_below lt 1e-9
    let pass_below = 1e-9
  end
  let pass_above = $pass_ua[$quiescent]
  let weight = (ln(no_load_run*1e6) - ln(pass_below))/(ln(pass_above) - ln(pass_below))
  let iq_below = ($pmos_ua[$below] + $nmos_ua[$below])/2
  let iq_above = ($pmos_ua[$quiescent] + $nmos_ua[$quiescent])/2
  let iq = iq_below + weight*(iq_above - iq_below)
  let iref = $nref_ua[$below] + weight*($nref_ua[$quiescent] - $nref_ua[$below])
  let gate_quiescent = $gates[$below] + weight*($gates[$quiescent] - $gates[$below])
  let sourcing = $quiescent + 1
  let sinking = $quiescent + 2
  set sourcing = "$&sourcing"
  set sinking = "$&sinking"
  let top_ratio = $nmos_ua[1]/iq
  let sourcing_ratio = $nmos_ua[$sourcing]/iq
  let sinking_ratio = $pmos_ua[$sinking]/iq

  set figure_name = iq_ua
  let figure_value = iq
  .include benches/inc/figure.inc
  set figure_name = iref_ua
  let figure_value = iref
  .include benches/inc/figure.inc
  set figure_name = iq_ratio
  let figure_value = iq/(2*kab*iref)
  .include benches/inc/figure.inc
  set figure_name = vg_quiescent_v
  let figure_value = gate_quiescent
  .include benches/inc/figure.inc

  set worst_values = ( $&top_ratio $&sourcing_ratio $&sinking_ratio )
  .include benches/inc/worst.inc
  set figure_name = imin_ratio
  let figure_value = $worst_low
  .include benches/inc/figure.inc
  set figure_name = vg_top_v
  let figure_value = $gates[1]
  .include benches/inc/figure.inc
end
.endc
.end
