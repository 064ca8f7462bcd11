ramrail_buffer summing circuit, offset current at no load and net integrating-node current at 10 mA
.param fast=1 load=0
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.csparam vin_run={vdd}
.include cells/ramrail_bias.sp
.include cells/ramrail_pass.sp
.include cells/ramrail_levelshift.sp
.include cells/ramrail_divider.sp
.option method=gear reltol=1e-4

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

* FAST LOOP
* The regulator's fast loop with VA held at 0.6 V, where the OTA would hold it. INP is
* the fast divider's tap and INN is VA, so the input pairs sit at their common mode in
* the regulator. The divider holds code 16, set at VIN level through 1 kohm.
vva va_s 0 0.6
rva va_s va 100k
xdut vin 0 fbf va vout vg sa ib_buf iref_ab ib_fast enq_h ab ab ramrail_buffer
xpass vin 0 vg vout sa ramrail_pass
xdivider vout 0 fb fbf c0_h c1_h c2_h c3_h c4_h c0_l c1_l c2_l c3_l c4_l ramrail_divider
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rc0_h code_low c0_h 1k
rc1_h code_low c1_h 1k
rc2_h code_low c2_h 1k
rc3_h code_low c3_h 1k
rc4_h code_high c4_h 1k
rc0_l code_high c0_l 1k
rc1_l code_high c1_l 1k
rc2_l code_high c2_l 1k
rc3_l code_high c3_l 1k
rc4_l code_low c4_l 1k

* LOAD
* The sink gives way below about 0.1 V, as a real one does, so that a loop that loses
* the rail cannot drive it far below ground.
bload vout 0 i = {load}*(1 - exp(-max(v(vout), 0)/0.03))

* OPERATING POINT
* At the slow corner gmin and source stepping fail from any start but a near one, and
* so does Newton from the solution of a nearby load, while it converges at once from
* the end of a short power-up transient. Each load's operating point therefore starts
* from such a transient at that load, carried over in the carry parameters. HQ and TQ,
* the clamp nodes of the copy's branches, must be among them, or Newton fails where a
* clamp takes over.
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
.param carry_fbf=0.6 carry_vg={vdd-0.47} carry_vout=1.2 carry_sa=0.05 carry_ab=0.77
.param carry_gp={vdd-0.69} carry_gn=0.64 carry_nref=0.76 carry_mira=0.54 carry_pa={vdd-0.11}
.param carry_xl=0.17 carry_xr=0.18 carry_yl={vdd-0.1} carry_yr={vdd-0.1}
.param carry_td={vdd-0.6} carry_tp={vdd-0.55} carry_tpb={vdd-0.55} carry_tns=0.03 carry_tnsb=0.03 carry_hq=0 carry_tq=0
.nodeset v(fbf)={carry_fbf} v(vg)={carry_vg} v(vout)={carry_vout} v(sa)={carry_sa} v(ab)={carry_ab}
.nodeset v(xdut.gp)={carry_gp} v(xdut.gn)={carry_gn} v(xdut.nref)={carry_nref} v(xdut.mira)={carry_mira}
.nodeset v(xdut.pa)={carry_pa} v(xdut.xl)={carry_xl} v(xdut.xr)={carry_xr} v(xdut.yl)={carry_yl}
.nodeset v(xdut.yr)={carry_yr} v(xdut.td)={carry_td} v(xdut.tp)={carry_tp} v(xdut.tns)={carry_tns}
.nodeset v(xdut.tpb)={carry_tpb} v(xdut.tnsb)={carry_tnsb}
.nodeset v(xdut.hq)={carry_hq} v(xdut.tq)={carry_tq}

.control
set carried_nodes = ( fbf vg vout sa ab xdut.gp xdut.gn xdut.nref xdut.mira xdut.pa )
set carried_nodes = ( $carried_nodes xdut.xl xdut.xr xdut.yl xdut.yr xdut.td xdut.tp xdut.tpb xdut.tns xdut.tnsb xdut.hq xdut.tq )
set carried_params = ( carry_fbf carry_vg carry_vout carry_sa carry_ab carry_gp carry_gn carry_nref carry_mira carry_pa )
set carried_params = ( $carried_params carry_xl carry_xr carry_yl carry_yr carry_td carry_tp carry_tpb carry_tns carry_tnsb carry_hq carry_tq )

* LOAD STEPS
* The pairs' differential output current, (P1 - P2) - (N1 - N2) with 1 on INP, is what
* balances the summing circuit at DC: its offset at no load, and at 10 mA that offset
* together with any net current that the copy adds. The tail is the PMOS pair's total.
set pairs_ua = ( )
set tails_ua = ( )
set inputs_mv = ( )
set rails = ( )
set unread = 0
foreach step_load 0 1e-4 1e-3 1e-2
  alterparam load = $step_load

  * SEED
  reset
  tran 50n 20u uic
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
    echo "Error: no operating point at the load $step_load A"
    set unread = 1
    break
  end

  let pmos_in = @n.xdut.xmip1.nsg13_hv_pmos[ids]
  let pmos_ref = @n.xdut.xmip2.nsg13_hv_pmos[ids]
  let nmos_in = @n.xdut.xmin1.nsg13_hv_nmos[ids]
  let nmos_ref = @n.xdut.xmin2.nsg13_hv_nmos[ids]
  let step_pairs = ((pmos_in - pmos_ref) - (nmos_in - nmos_ref))*1e6
  let step_tail = (pmos_in + pmos_ref)*1e6
  let step_input = (v(fbf) - v(va))*1000
  set pairs_ua = ( $pairs_ua $&step_pairs )
  set tails_ua = ( $tails_ua $&step_tail )
  set inputs_mv = ( $inputs_mv $&step_input )
  set rails = ( $rails $&v(vout) )
  echo "load $step_load vout $&v(vout) gate $&v(vg) pairs_ua $&step_pairs tail_ua $&step_tail input_mv $&step_input"
  destroy all
end

* FIGURES
if $unread eq 0
  set figure_name = offset_current_0ma_ua
  let figure_value = $pairs_ua[1]
  .include benches/inc/figure.inc
  set figure_name = tail_floor_ua
  let figure_value = $tails_ua[1]
  .include benches/inc/figure.inc
  set figure_name = offset_ratio
  let figure_value = abs($pairs_ua[1])/$tails_ua[1]
  .include benches/inc/figure.inc
  set figure_name = net_current_10ma_ua
  let figure_value = $pairs_ua[4]
  .include benches/inc/figure.inc
  set figure_name = tail_clamp_ua
  let figure_value = $tails_ua[4]
  .include benches/inc/figure.inc
  set figure_name = net_ratio
  let figure_value = abs($pairs_ua[4])/$tails_ua[4]
  .include benches/inc/figure.inc
  set figure_name = input_0ma_mv
  let figure_value = $inputs_mv[1]
  .include benches/inc/figure.inc
  set figure_name = input_10ma_mv
  let figure_value = $inputs_mv[4]
  .include benches/inc/figure.inc
  set figure_name = vout_0ma_v
  let figure_value = $rails[1]
  .include benches/inc/figure.inc
  set figure_name = vout_10ma_v
  let figure_value = $rails[4]
  .include benches/inc/figure.inc

  * A loop that has lost the rail has its pairs fully switched, so the current they
  * deliver is only a lower bound of the one they would have to balance.
  if $rails[1] lt 1.1
    echo "the input pairs saturate at no load and the loop loses the rail, so the offset current there exceeds the tail they deliver"
  end
  if $rails[4] lt 1.1
    echo "the input pairs saturate at 10 mA and the loop loses the rail, so the net current there exceeds the tail they deliver"
  end
end
.endc
.end
