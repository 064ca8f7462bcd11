ramrail regulator loop gain by Tian's method at the pass gate
.param t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16
.param iload={full ? (fast ? 10m : 1m) : 0}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

* The probe sits between the buffer output and the pass gate, where the slow
* loop, the fast loop and the buffer's own follower loop all pass.
xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp vgb vg vin ramrail_core
vinj vg vgb dc 0 ac 0
iinj 0 vgb dc 0 ac 0

vctl ctl 0 {iload}
xload vout 0 ctl sram_sink

.control
op
let vout_op = v(vout)
echo "stability_vout_v = $&vout_op"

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
let pm = ph_at + 180
let pm = pm - 360*floor(pm/360)
meas ac gain_lf_db find tmag at=100
echo "pm_deg = $&pm"
echo "crossover_khz = $&fc_hz"
.endc
.end
