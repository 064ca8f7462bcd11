ramrail regulator loop gain by Tian's method at the pass gate and at VA
.param powered=1 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16
.param iload={full ? (fast ? 10m : 1m) : 0}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=trap reltol=1e-4 rshunt=1e12

* PROBES
* The gate probe sits between the buffer output and the pass array with its sense copy,
* so it breaks the fast loop and the copy's own loop. The probe at VA breaks the slow
* loop, which the gate probe reads only through the fast loop's closed response.
xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp vgb vg vao va vin ramrail_core
vinj vg vgb dc 0 ac 0
iinj 0 vgb dc 0 ac 0
vinja va vao dc 0 ac 0
iinja 0 vao dc 0 ac 0

vctl ctl 0 {iload}
xload vout 0 ctl sram_sink

.control
* OPERATING POINT
* gmin and source stepping do not converge with both loops closed, so the state comes
* from 40 us of transient from enable (doc/notes, "Operating point of the closed loops").
* The bench fails unless that state is the settled, regulating one.
optran 0 0 0 10n 40u 5u
op
* Each part starts false, so a node that cannot be read leaves the state unsettled.
let rail_ok = 0
let rail_ok = (v(vout) gt 1.15) and (v(vout) lt 1.25) and (v(va) gt 0.45) and (v(va) lt 0.75)
let gate_ok = 0
let gate_ok = v(vg) lt v(vin) - 0.02
let bias_ok = 0
let bias_ok = (v(xdut.ib_buf) lt v(vin) - 0.3) and (v(xdut.iref_ab) lt v(vin) - 0.3) and (v(xdut.ib_ota) lt v(vin) - 0.3)
let fb_ok = 0
let fb_ok = abs(v(xdut.fb) - 0.6) lt 0.02
let settled = rail_ok and gate_ok and bias_ok and fb_ok
let state_vout = v(vout)
let state_va = v(va)
let state_vg = v(vg)
echo "state vout=$&state_vout va=$&state_va vg=$&state_vg"
if settled eq 0
  echo "Error: the operating point is not the settled, regulating state"
end

* GATE PROBE
set loop_sweep = ( dec 20 1k 2g )
set loop_probe = vinj
set loop_inject = iinj
set loop_input = vg
set loop_driven = vgb
.include benches/inc/tian.inc
set margins = ( $loop_pm_deg )
set figure_name = pm_gate_deg
let figure_value = $loop_pm_deg
.include benches/inc/figure.inc
set figure_name = crossover_gate_khz
let figure_value = $loop_fc_hz/1000
.include benches/inc/figure.inc

* VA PROBE
set loop_sweep = ( dec 20 100 2g )
set loop_probe = vinja
set loop_inject = iinja
set loop_input = va
set loop_driven = vao
.include benches/inc/tian.inc
set margins = ( $margins $loop_pm_deg )
set figure_name = pm_va_deg
let figure_value = $loop_pm_deg
.include benches/inc/figure.inc
set figure_name = crossover_va_khz
let figure_value = $loop_fc_hz/1000
.include benches/inc/figure.inc

* WORSE OF THE TWO
set worst_values = ( $margins )
.include benches/inc/worst.inc
set figure_name = pm_deg
let figure_value = $worst_low
.include benches/inc/figure.inc
.endc
.end
