ramrail_ota in the regulator's follower: offset, gain, crossover and start-up hold
.param vddd={vdd > 1.9 ? 1.32 : vdd < 1.78 ? 1.08 : 1.2}
.param powered=1 t_en=1u fb_gain=1
.include cells/ramrail_bias.sp

* SUPPLIES
vvin vin_s 0 {vdd}
rvin vin_s vin 0.1
cvin vin 0 100p
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 10
vsupply vin vin_ota 0

* BIAS
ven en_s 0 dc {powered*vdd} pwl(0 {powered*vdd} {t_en} {powered*vdd} {t_en+2n} {vdd})
ren en_s en_h 1k
vmode mode_s 0 {vdd}
rmode mode_s mode_h 1k
xbias vin 0 vddd en_h mode_h ib_ota ib_buf iref_ab ib_fast enq_h ramrail_bias
xlb ib_buf ib_buf vin vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlr iref_ab iref_ab vin vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf ib_fast ib_fast vin vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REFERENCE
vref ref_s 0 0.6
rref ref_s ref 1k noisy=0

* DEVICE
xota vin_ota 0 ref fb va ib_ota enq_h ramrail_ota

* TAIL COPY
* An extracted OTA has its devices renumbered, so the tail's saturation margin is read
* from a copy of XMT held at the same terminal voltages, fed apart from VIN.
etailcopy tail_copy 0 xota.tail 0 1
esourcecopy source_copy 0 vin_ota 0 1
xtailcopy tail_copy ib_ota source_copy source_copy sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cload va 0 0.5p

* FAST LOOP
* FB follows VA with a 0.5 us lag, as the fast loop brings it up after enable.
efast fast_s 0 va 0 {fb_gain}
rfast fast_s fast 50k noisy=0
cfast fast 0 10p
vloop fast fb dc 0 ac 0

* OUTPUT CLAMP FOR THE TRANSCONDUCTANCE
rclamp va clamp 1e15 noisy=0
vclamp clamp 0 0.6

* OPERATING POINT
* ngspice's gmin and source stepping find no path through the bias start-up chain and
* the hold logic together, so every node starts near the running state.
.nodeset v(va)=0.6 v(fb)=0.6 v(fast)=0.6 v(fast_s)=0.6 v(enq_h)={vdd}
.nodeset v(ib_ota)={vdd-0.95} v(ib_buf)=0.62 v(ib_fast)=0.62 v(iref_ab)=0.5
.nodeset v(xbias.ng)=0.61 v(xbias.pg)={vdd-0.83} v(xbias.db)=0.61 v(xbias.dr)=0.5
.nodeset v(xbias.s)=0.03 v(xbias.sr)=0.05 v(xbias.rm)=0.026 v(xbias.pres)={vdd} v(xbias.x)=0
.nodeset v(xbias.enq_l)=0 v(xbias.ne)=0
.nodeset v(xbias.sw1)={vdd-0.05} v(xbias.sw2)={vdd-0.10} v(xbias.sw3)={vdd-0.16} v(xbias.sw4)={vdd-0.23}
.nodeset v(xbias.sw5)={vdd-0.30} v(xbias.sw6)={vdd-0.39} v(xbias.sw7)={vdd-0.51}
.nodeset v(xota.tail)={vdd-0.6} v(xota.dn)=0.53 v(xota.enb)=0 v(xota.rdy)=0 v(xota.rps)={vdd}
.nodeset v(xota.tc)={vdd} v(xota.tmob)=0 v(xota.tmo)={vdd} v(xota.tps)={vdd} v(xota.na)={vdd-0.35}
.nodeset v(xota.hold)=0 v(xota.holdb)={vdd}

.option method=gear reltol=1e-4

.control
save all
let t_stop = 30u

* OFFSET AND TAIL
op
let offset_mv = (v(va) - v(ref)) * 1000
let tail_margin_mv = (@n.xtailcopy.nsg13_hv_pmos[vds] - @n.xtailcopy.nsg13_hv_pmos[vdss]) * 1000
set va_op = "$&v(va)"
echo "offset_mv = $&offset_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* LOOP GAIN
alter vloop ac = 1
ac dec 20 0.1 10meg
let loop = -v(fast) / v(fb)
let loop_db = db(loop)
let gain_db = loop_db[0]
let gain_sign = real(loop[0])
if gain_sign le 0
  echo "Error: the follower's loop gain is not negative feedback at 0.1 Hz"
end
meas ac f_cross when loop_db = 0
let crossover_khz = f_cross / 1000
echo "gain_db = $&gain_db"
echo "crossover_khz = $&crossover_khz"

* TRANSCONDUCTANCE
* VA is held at its own operating point through 1 ohm and FB is driven alone.
alter vloop ac = 1
alter rclamp = 1
alter vclamp dc = $va_op
ac lin 1 1 1
let gm_us = abs(i(vclamp)) * 1e6
echo "gm_us = $&gm_us"

* RELEASE OF THE HOLD
alterparam powered = 0
reset
tran 10n 30u
let half = v(vin)[0] / 2
meas tran t_on when v(enq_h) = half rise=1
meas tran t_release when v(xota.hold) = half fall=1
let release_us = (t_release - t_on) * 1e6
echo "release_us = $&release_us"
let before = t_release - 50n
let after = t_release + 200n
meas tran va_before find v(va) at=$&before
meas tran va_after find v(va) at=$&after
let kick_mv = (va_after - va_before) * 1000
echo "kick_mv = $&kick_mv"

* SUPPLY CURRENT
* The last 5 us must agree with the last 1 us within 2 %, or the state has not settled.
let late = t_stop - 5u
let last = t_stop - 1u
meas tran supply_late avg i(vsupply) from=$&late to=$&t_stop
meas tran supply_last avg i(vsupply) from=$&last to=$&t_stop
if abs(supply_late / supply_last - 1) gt 0.02
  echo "Error: the supply current has not settled at the end of the transient"
end
let iq_ua = supply_last * 1e6
echo "iq_ua = $&iq_ua"

* TIMEOUT
* FB never arrives, so only the timeout can release VA.
alterparam fb_gain = 0
reset
tran 10n 30u
let half = v(vin)[0] / 2
meas tran t_on when v(enq_h) = half rise=1
meas tran t_timeout when v(xota.hold) = half fall=1
let timeout_us = (t_timeout - t_on) * 1e6
echo "timeout_us = $&timeout_us"
.endc
.end
