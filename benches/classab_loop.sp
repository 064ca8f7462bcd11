ramrail_buffer class-AB control loop, phase margin at rest and with either output device driven hard
.param fast=1 drive=0 full=0 level={vdd-0.03} level_from={vdd-0.03} rdown=1g rup=1g no_load=5u full_load={fast ? 10m : 1m}
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.csparam vin_run={vdd}
.csparam drive_run={drive}
.csparam load_run={full ? full_load : no_load}
.csparam full_run={full}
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
* The buffer follows INP with INN on the pass gate, and the loop is measured at the
* gate where the pass device carries the divider's 5 uA, as in the regulator at no
* load, or with full = 1 where it carries the mode's full load, 10 mA in fast mode and
* 1 mA in low-power mode, so that the sense copy raises the mesh reference as it does
* there. drive = 1 loads the gate there with 4.7 kohm to VSS, so the output PMOS sources
* about 0.3 mA, and drive = -1 with 2.2 kohm to VIN, so the output NMOS sinks about
* 0.2 mA. The other device then sits at its minimum current.
* In a seed transient that continues from the step before, INP moves from that step's level
* to this one's over the first microsecond (pwl); operating points take the level itself.
vinput input_s 0 dc {level} pwl(0 {level_from} 1u {level})
rinput input_s inp 1k
xdut vin 0 inp vg vout vg sa ib_buf iref_ab ib_fast enq_h abs abg ramrail_buffer
xpass vin 0 vg vout sa ramrail_pass
rhold vout hold 10
vhold hold 0 1.2
chold vout 0 1u
rdown vg 0 {rdown}
rup vin vg {rup}

* GATE HELD FOR THE LOOP
* The class-AB loop is measured on its own, with the gate held from 1 kHz up by this
* capacitor, raised to 1 mF for the AC analysis alone.
* Its operating mode moves GP and GN apart and leaves the gate still, while the
* follower's moves them together. With the class-AB loop open the follower is unstable
* at rest, so with the gate free the measured loop would hold that instability and its
* crossover would not give a margin. The follower is measured with the class-AB loop
* closed in its own bench.
cgate vg 0 1f

* PROBE
* ABS is the minimum selector's output and ABG the class-AB amplifier's gate.
vab abg abs dc 0 ac 0
iab 0 abs dc 0 ac 0

* OPERATING POINT
* At the slow corner gmin and source stepping fail from any start but a near one, and
* so does Newton from the solution of a nearby state, while it converges at once from
* the end of a short power-up transient. Every step is therefore a plain operating
* point that starts from such a transient in its own state.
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
.nodeset v(inp)={carry_inp} v(vg)={carry_vg} v(vout)={carry_vout} v(sa)={carry_sa} v(abs)={carry_ab}
.nodeset v(xdut.gp)={carry_gp} v(xdut.gn)={carry_gn} v(xdut.nref)={carry_nref} v(xdut.mira)={carry_mira}
.nodeset v(xdut.pa)={carry_pa} v(xdut.xl)={carry_xl} v(xdut.xr)={carry_xr} v(xdut.yl)={carry_yl}
.nodeset v(xdut.yr)={carry_yr} v(xdut.td)={carry_td} v(xdut.tp)={carry_tp} v(xdut.tns)={carry_tns}
.nodeset v(xdut.tpb)={carry_tpb} v(xdut.tnsb)={carry_tnsb}
.nodeset v(xdut.hq)={carry_hq} v(xdut.tq)={carry_tq}

.control
set carried_nodes = ( inp vg vout sa abs xdut.gp xdut.gn xdut.nref xdut.mira xdut.pa )
set carried_nodes = ( $carried_nodes xdut.xl xdut.xr xdut.yl xdut.yr xdut.td xdut.tp xdut.tpb xdut.tns xdut.tnsb xdut.hq xdut.tq )
set carried_params = ( carry_inp carry_vg carry_vout carry_sa carry_ab carry_gp carry_gn carry_nref carry_mira carry_pa )
set carried_params = ( $carried_params carry_xl carry_xr carry_yl carry_yr carry_td carry_tp carry_tpb carry_tns carry_tnsb carry_hq carry_tq )

* STEPS TO THE STATE
* The gate comes down by 0.05 V a step until the pass device passes its load. For full
* load the last step is then halved six times, keeping the lower gate each time the pass
* device carries the load, so that it ends within 0.05 V/64 of gate above the load's
* level. The state then takes the drive's load, if any.
let step_level = vin_run - 0.03
let step_size = 0.05
let step_above = vin_run - 0.03
let step_below = 0
let step_halvings = 0
let step_from = step_level
set unread = 0
set reached = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  if ($step gt 1) and ($reached eq 0)
    let step_level = step_level - step_size
  end
  if $reached eq 3
    let step_level = (step_above + step_below)/2
  end
  if $reached eq 1
    let step_level = step_below
    if drive_run gt 0
      alterparam rdown = 4.7k
    end
    if drive_run lt 0
      alterparam rup = 2.2k
    end
  end
  alterparam level = $&step_level

  * SEED
  * 40 us, since a 20 us seed left some states of the extracted buffer short of the
  * operating point that Newton then finds. The first step, and the step that adds the
  * drive, power the circuit up from ground (uic). Every other step continues from the
  * step before: its transient starts at that step's operating point, from whose state
  * the nodesets are carried, and moves INP to the new level. Powered up from ground at
  * every level, the seed's first time point failed to converge at some levels of the
  * full-load search in development runs with a capacitor between GP and GN (doc/notes,
  * "Class-AB loop margin at full load").
  if ($step eq 1) or ($reached eq 1)
    alterparam level_from = $&step_level
    reset
    tran 50n 40u uic
  else
    alterparam level_from = $&step_from
    reset
    tran 50n 40u
  end
  let slot = 1
  foreach carry_node $carried_nodes
    set carry_param = $carried_params[$&slot]
    let carry_value = v($carry_node)[length(time) - 1]
    alterparam $carry_param = $&carry_value
    let slot = slot + 1
  end
  destroy all
  reset

  * Without this, a step that finds no operating point would silently take one from
  * a transient, so the failure is left to stop the run.
  optran 1 1 1 0 10u 0
  op
  let step_valid = 0
  let step_valid = (length(v(vg)) eq 1)
  if step_valid eq 0
    echo "Error: no operating point at the step $step"
    set unread = 1
    break
  end
  if $reached eq 1
    set reached = 2
    break
  end
  let step_from = step_level
  let past_load = i(vhold) ge load_run
  if $reached eq 3
    if past_load eq 1
      let step_below = step_level
    else
      let step_above = step_level
    end
    let step_halvings = step_halvings + 1
    if step_halvings ge 6
      set reached = 1
    end
  end
  if $reached eq 0
    if past_load eq 1
      let step_below = step_level
      if full_run eq 1
        set reached = 3
      else
        if drive_run eq 0
          set reached = 2
          break
        end
        set reached = 1
      end
    else
      let step_above = step_level
    end
  end
  destroy all
end
if ($unread eq 0) and ($reached ne 2)
  echo "Error: the pass device never reached its load of $&load_run A"
  set unread = 1
end

if $unread eq 0
  let state_gate = v(vg)
  let state_pmos_ua = @n.xdut.xmop.nsg13_hv_pmos[ids]*1e6
  let state_nmos_ua = @n.xdut.xmon.nsg13_hv_nmos[ids]*1e6
  let state_pass_ua = i(vhold)*1e6
  echo "state level $&step_level gate $&state_gate pass_ua $&state_pass_ua output_pmos_ua $&state_pmos_ua output_nmos_ua $&state_nmos_ua"

  * LOOP
  alter cgate = 1m
  set loop_sweep = ( dec 20 1k 5g )
  set loop_probe = vab
  set loop_inject = iab
  set loop_input = abg
  set loop_driven = abs
  .include benches/inc/tian.inc
  set figure_name = pm_deg
  let figure_value = $loop_pm_deg
  .include benches/inc/figure.inc
  set figure_name = ab_dc_gain_db
  let figure_value = $loop_gain_db
  .include benches/inc/figure.inc
  set figure_name = crossover_mhz
  let figure_value = $loop_fc_hz/1e6
  .include benches/inc/figure.inc
end
.endc
.end
