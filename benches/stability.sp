ramrail regulator loop gain by Tian's method at the pass gate
.param powered=1 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16
.param iload={full ? (fast ? 10m : 1m) : 0}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* Integration and optran step: the settings that converged at every corner
* (failure note "Operating point lands in the off state or in another state").
.option method=trap reltol=1e-4 rshunt=1e12

* The probe sits between the buffer output and the pass gate, where the slow
* loop, the fast loop and the buffer's own follower loop all pass.
xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp vgb vg vin ramrail_core
vinj vg vgb dc 0 ac 0
iinj 0 vgb dc 0 ac 0

* The operating point has an off state. The seeds are the running values of the
* bias core, the VDDD detector, both loops and the OTA's aids, and rshunt (1 Tohm
* at every node) keeps the high-impedance nodes defined.
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(xdut.xbias.ng)=0.61
.nodeset v(xdut.xbias.x)=0 v(xdut.xbias.s)=0
.nodeset v(xdut.va)=0.45 v(xdut.vd)=1.33 v(vg)=1.33 v(xdut.mir)=0.58
.nodeset v(xdut.xota.naid)=0 v(xdut.xota.nbid)=0
.nodeset v(xdut.xota.tapg)={vin_run} v(xdut.xota.ntap)=0 v(xdut.xota.pup)={vin_run}

vctl ctl 0 {iload}
xload vout 0 ctl sram_sink

.control
* The operating point comes from a transient from power-up, since gmin and
* source stepping do not converge with the loop closed. At no load the start-up
* is slow, so that transient runs longer.
if @vctl[dc] < 0.5m
  optran 0 0 0 20n 600u 10u
else
  optran 0 0 0 20n 200u 10u
end

* VOLTAGE INJECTION
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 10 1g
let tv = -v(vgb)/v(vg)
set pv = $curplot

* CURRENT INJECTION
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1g
let iy = -i(vinj)
let ti = (1 - iy)/iy
let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = vdb(tl)
let tph = 180/pi*cph(tl)
meas ac fc_hz when tmag=0 fall=last
meas ac ph_at find tph at=fc_hz
* The phase is unwrapped from near 0 deg at low frequency, so a crossover past
* -180 deg gives a negative margin rather than wrapping round to a large one.
let pm = ph_at + 180
meas ac gain_lf_db find tmag at=100
echo "pm_deg = $&pm"
let fc_khz = fc_hz/1000
echo "crossover_khz = $&fc_khz"
.endc
.end
