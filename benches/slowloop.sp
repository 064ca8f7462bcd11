ramrail slow loop time constant, one trim code step at 1 mA in fast mode
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.param t_step=50u t_stop=70u
.csparam step_at={t_step} run_to={t_stop}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

* CODE STEP
* The code pins take code 16 and then 17 from the bench in place of the harness's fixed
* code, so that only bit 0 moves, with a 10 ns edge.
xdut vin 0 vout vddd ref vtrim en mode sc0 sc1 sc2 sc3 sc4 strobe cmp ramrail_ldo
vsc0 sc0_s 0 pwl(0 0 {t_step} 0 {t_step+10n} {vddd_run})
vsc4 sc4_s 0 {vddd_run}
rsc0 sc0_s sc0 1k
rsc1 0 sc1 1k
rsc2 0 sc2 1k
rsc3 0 sc3 1k
rsc4 sc4_s sc4 1k

vctl ctl 0 pwl(0 0 {t_en} 0 {t_en+1u} 1m)
xload vout 0 ctl sram_sink

.control
save v(vout)
tran 20n $&run_to
set tau_valid = 1

* BEFORE THE STEP
let before_from = step_at - 2u
let vout_before = 0
meas tran vout_before avg v(vout) from=$&before_from to=$&step_at
set band_node = vout
set band_min = 1.17
set band_max = 1.23
set band_from = $&before_from
set band_to = $&step_at
.include benches/inc/band.inc
if $band_inside eq 0
  set tau_valid = 0
end

* The start-up tail has the same time constant, so a rail still moving by more than
* 0.1 mV over the 2 us before the step would add to the step and lengthen its settling.
let flat_low = vout_before - 0.05m
let flat_high = vout_before + 0.05m
set band_min = $&flat_low
set band_max = $&flat_high
.include benches/inc/band.inc
if $band_inside eq 0
  set tau_valid = 0
end

* TIME CONSTANT
* Four 1 us averages spaced by 4 us, from 1 us after the step so that the divider's own
* lag has passed. For one exponential each difference is the one before times
* exp(-4 us/tau), whatever the final value, so tau needs no final value. The first
* three and the last three must give the same tau within 10%, or the response has
* a second, slower part that the fit would hide.
let fit_spacing = 4u
let fit_window = 1u
let fit_first = step_at + 1u
let fit_values = vector(4)
let fit_index = 0
while fit_index lt 4
  let fit_from = fit_first + fit_index*fit_spacing
  let fit_to = fit_from + fit_window
  let fit_average = -1e30
  meas tran fit_average avg v(vout) from=$&fit_from to=$&fit_to
  let fit_values[fit_index] = fit_average
  let fit_index = fit_index + 1
end
let fit_steps = fit_values[1,3] - fit_values[0,2]
let fit_shape = 0
let fit_shape = (fit_steps[0] gt 1u) and (fit_steps[1] gt 0) and (fit_steps[2] gt 0)
let fit_shape = fit_shape and (fit_steps[1] lt 0.99*fit_steps[0]) and (fit_steps[2] lt 0.99*fit_steps[1])
let tau = 1
let vout_final = vout_before
if fit_shape
  let tau_early = -fit_spacing/ln(fit_steps[1]/fit_steps[0])
  let fit_ratio = fit_steps[2]/fit_steps[1]
  let tau = -fit_spacing/ln(fit_ratio)
  let vout_final = fit_values[3] + fit_steps[2]*fit_ratio/(1 - fit_ratio)
  let fit_shape = abs(tau_early - tau) lt 0.1*tau
end
if fit_shape eq 0
  echo "Error: VOUT does not rise as one exponential after the code step"
  set tau_valid = 0
end

* SETTLING TO 0.5 MV
if (vout_final - vout_before) lt 1m
  echo "Error: the code step moved VOUT by less than 1 mV, or down"
  set tau_valid = 0
end
let settle_error = abs(v(vout) - vout_final)
let settle_outside = (settle_error gt 0.5m)*(time ge step_at)
let settle_last = vecmax(time*settle_outside)
if settle_last gt run_to - 4u
  echo "Error: VOUT is not within 0.5 mV of its final value over the last 4 us of the run"
  set tau_valid = 0
end

* FIGURES
if $tau_valid eq 1
  set figure_name = tau_us
  let figure_value = tau*1e6
  .include benches/inc/figure.inc
  set figure_name = settle_us
  let figure_value = (settle_last - step_at)*1e6
  .include benches/inc/figure.inc
  set figure_name = code_step_mv
  let figure_value = (vout_final - vout_before)*1000
  .include benches/inc/figure.inc
else
  echo "Error: no time constant, because VOUT was not settled before the step or does not settle after it"
end
.endc
.end
