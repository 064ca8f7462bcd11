ramrail gate path from C_f to the pass gate, excess delay and gain at 10 MHz with the loop open
.param fast=1 iload=1m
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.csparam vin_run={vdd}
.csparam fast_run={fast}
.include cells/ramrail_bias.sp
.include cells/ramrail_buffer.sp
.include cells/ramrail_pass.sp
.include cells/ramrail_levelshift.sp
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

* GATE PATH
* C_f sees VOUT on its own source, and the pass array's drain is held apart at 1.2 V,
* so the regulator loop is open and the sense copy's loop stays closed.
vcf vcf 0 dc 1.2 ac 1
xdut vin 0 inp va vcf vg sa ib_buf iref_ab ib_fast enq_h ab ab ramrail_buffer
xpass vin 0 vg vout sa ramrail_pass
vdrain vout 0 1.2   ; its current is the pass current

* LOAD SERVO
* INP sits servo_gain volts per unit of the pass current's excess over iload above VA, so
* the buffer's own integrator sets the gate for that current. Through the 1 Hz low pass
* INP stays quiet at 1 MHz and above, where the path is read. The seed transient swaps in
* a lag network, 2 V per unit at DC and 0.05 V above 100 kHz, which settles within 20 us.
* With INP held, the buffer at the slow corner snaps between a pass current near zero and
* 27 mA, so the seed needs that much proportional gain: with 0.02 V the gate oscillated.
.param servo_gain=10 filter_c=159n filter_z=1m
vva va 0 0.6
berror error 0 v = 0.6 + 0.5*tanh(servo_gain*(i(vdrain)/iload - 1)/0.5)
rfilter error inp 1meg
cfilter inp lag {filter_c}
rlag lag va {filter_z}

* OPERATING POINT
* Newton fails from these seeds at 0.1 and 1 mA at tt, so each load starts from the end
* of a power-up transient, carried over in the carry parameters as in the sense loop bench.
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
.param carry_inp=0.6 carry_lag=0.6 carry_vg={vdd-0.8} carry_sa=0.05 carry_ab=0.77
.param carry_gp={vdd-0.69} carry_gn=0.64 carry_nref=0.76 carry_mira=0.54 carry_pa={vdd-0.11}
.param carry_xl=0.17 carry_xr=0.18 carry_yl={vdd-0.1} carry_yr={vdd-0.1}
.param carry_td={vdd-0.6} carry_tp={vdd} carry_tpb={vdd} carry_tns=-0.16 carry_tnsb=-0.16 carry_hq=0 carry_tq=0
.nodeset v(inp)={carry_inp} v(lag)={carry_lag} v(vg)={carry_vg} v(sa)={carry_sa} v(ab)={carry_ab}
.nodeset v(xdut.gp)={carry_gp} v(xdut.gn)={carry_gn} v(xdut.nref)={carry_nref} v(xdut.mira)={carry_mira}
.nodeset v(xdut.pa)={carry_pa} v(xdut.xl)={carry_xl} v(xdut.xr)={carry_xr} v(xdut.yl)={carry_yl}
.nodeset v(xdut.yr)={carry_yr} v(xdut.td)={carry_td} v(xdut.tp)={carry_tp} v(xdut.tns)={carry_tns}
.nodeset v(xdut.tpb)={carry_tpb} v(xdut.tnsb)={carry_tnsb}
.nodeset v(xdut.hq)={carry_hq} v(xdut.tq)={carry_tq}

.control
set carried_nodes = ( inp lag vg sa ab xdut.gp xdut.gn xdut.nref xdut.mira xdut.pa )
set carried_nodes = ( $carried_nodes xdut.xl xdut.xr xdut.yl xdut.yr xdut.td xdut.tp xdut.tpb xdut.tns xdut.tnsb xdut.hq xdut.tq )
set carried_params = ( carry_inp carry_lag carry_vg carry_sa carry_ab carry_gp carry_gn carry_nref carry_mira carry_pa )
set carried_params = ( $carried_params carry_xl carry_xr carry_yl carry_yr carry_td carry_tp carry_tpb carry_tns carry_tnsb carry_hq carry_tq )

* LOADS
if fast_run eq 1
  set loads = ( 1e-4 1e-3 1e-2 )
  set names = ( delay_0p1ma_ns delay_1ma_ns delay_10ma_ns )
else
  set loads = ( 1e-3 )
  set names = ( delay_1ma_lp_ns )
end

* Without this, a load that finds no operating point would silently take one from a
* transient.
optran 1 1 1 0 10u 0
let slot = 1
foreach load $loads
  set delay_name = $names[$&slot]
  let slot = slot + 1
  alterparam iload = $load

  * SEED
  alterparam servo_gain = 2
  alterparam filter_c = 50p
  alterparam filter_z = 25.6k
  reset
  tran 50n 40u uic
  let place = 1
  foreach carry_node $carried_nodes
    set carry_param = $carried_params[$&place]
    let carry_value = v($carry_node)[length(time) - 1]
    alterparam $carry_param = $&carry_value
    let place = place + 1
  end
  destroy all
  alterparam servo_gain = 10
  alterparam filter_c = 159n
  alterparam filter_z = 1m
  reset

  * STATE
  op
  let settled = 0
  let settled = (length(v(vg)) eq 1)
  if settled
    let state_pass = i(vdrain)
    let state_ground = (-i(vvin) - i(vdrain))*1e6
    set ground_ua = "$&state_ground"
    let settled = (abs(state_pass - $load) lt 0.01*$load) and (v(vg) lt v(vin) - 0.02)
    let settled = settled and (v(ib_buf) lt v(vin) - 0.3) and (v(iref_ab) lt v(vin) - 0.3)
    let settled = settled and (v(ib_ota) lt v(vin) - 0.3) and (v(ib_fast) lt v(vin) - 0.3)
    echo "state load $load pass $&state_pass gate $&v(vg) inp $&v(inp) ground_ua $ground_ua"
  end
  if settled eq 0
    echo "Error: the operating point at $load A is missing or not the settled state"
  end

  * PATH AT 10 MHZ
  * VG follows VOUT in phase, so the phase is read as it is: a path of poles lags by
  * less than 90 deg there, and anything else is a wrong sign or a broken path.
  if settled
    ac dec 20 1meg 10meg
    let path = v(vg)/v(vcf)
    let last = length(frequency) - 1
    let top = real(frequency[last])
    let phase_top = cph(path)[last]
    let gain_top = mag(path)[last]
    let phase_deg = phase_top*180/pi
    echo "path load $load phase_deg $&phase_deg gain $&gain_top"
    let sane = (abs(top - 1e7) lt 10) and (phase_top gt -pi/2) and (phase_top le 0) and (gain_top gt 0)
    if sane
      set figure_name = $delay_name
      let figure_value = -phase_top/(2*pi*top)*1e9
      .include benches/inc/figure.inc
      if $load eq 1e-2
        set figure_name = kp_10ma
        let figure_value = gain_top
        .include benches/inc/figure.inc
        set figure_name = ground_10ma_ua
        let figure_value = $ground_ua
        .include benches/inc/figure.inc
      end
    else
      echo "Error: the gate path at $load A reads $&phase_deg deg and a gain of $&gain_top at 10 MHz"
    end
  end
  destroy all
end
.endc
.end
