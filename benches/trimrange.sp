ramrail trim range, VOUT at every code, 1 mA in fast mode
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 fast=1 mode_after=1 code=0 csram=0
.param t_first=25u t_code=35u
.csparam first_at={t_first} code_hold={t_code}
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* A truncation tolerance of 1 carries every corner through the code changes on the extracted
* blocks (doc/notes, "Trim range bench stops at the fast corner").
.option method=trap reltol=1e-4 rshunt=1e12 trtol=1

* The code pins take a count from the bench in place of the harness's fixed
* code. Code N is applied from t_first + N t_code, with 10 ns edges, and VOUT is
* read over the last 4 us of each code. t_code is at least five time constants of
* the slow loop (slowloop bench), so that every step carries the same small lag
* (failure note "Trim range bench reads a short first step").
xdut vin 0 vout vddd ref vtrim en mode tc0 tc1 tc2 tc3 tc4 strobe cmp ramrail_ldo
vtc0 tc0_s 0 pulse(0 {vddd_run} {t_first+1*t_code} 10n 10n {1*t_code-10n} {2*t_code})
vtc1 tc1_s 0 pulse(0 {vddd_run} {t_first+2*t_code} 10n 10n {2*t_code-10n} {4*t_code})
vtc2 tc2_s 0 pulse(0 {vddd_run} {t_first+4*t_code} 10n 10n {4*t_code-10n} {8*t_code})
vtc3 tc3_s 0 pulse(0 {vddd_run} {t_first+8*t_code} 10n 10n {8*t_code-10n} {16*t_code})
vtc4 tc4_s 0 pulse(0 {vddd_run} {t_first+16*t_code} 10n 10n {16*t_code-10n} {32*t_code})
rtc0 tc0_s tc0 1k
rtc1 tc1_s tc1 1k
rtc2 tc2_s tc2 1k
rtc3 tc3_s tc3 1k
rtc4 tc4_s tc4 1k

vctl ctl 0 pwl(0 0 {t_en} 0 {t_en+1u} 1m)
xload vout 0 ctl sram_sink

.control
save v(vout)
* The steps between codes are quiet, so the time step may grow to 100 ns there. The
* 10 ns first step carries tt through its start-up, where 20 ns stopped 8 us after enable
* with "timestep too small" at node vin.
let run_to = first_at + 32*code_hold
tran 10n $&run_to 0 100n
let vout_code = vector(32)
let k = 0
while k < 32
  let t_to = first_at + (k + 1)*code_hold
  let t_from = t_to - 4u
  let vk = -1e30
  meas tran vk avg v(vout) from=$&t_from to=$&t_to
  let vout_code[k] = vk
  let vk_mv = vk*1000
  echo "code $&k vout $&vk_mv mV"
  let k = k + 1
end

* FIGURES
* Every code must leave the rail regulating, or its step is not a trim step.
let regulating = 0
let regulating = (vecmin(vout_code) gt 1.15) and (vecmax(vout_code) lt 1.25)
if regulating
  let steps = vout_code[1,31] - vout_code[0,30]
  set figure_name = span_mv
  let figure_value = (vout_code[31] - vout_code[0])*1000
  .include benches/inc/figure.inc
  set figure_name = step_max_mv
  let figure_value = vecmax(steps)*1000
  .include benches/inc/figure.inc
  set figure_name = step_min_mv
  let figure_value = vecmin(steps)*1000
  .include benches/inc/figure.inc
  foreach code 0 16 31
    set figure_name = vout_code{$code}_mv
    let figure_value = vout_code[$code]*1000
    .include benches/inc/figure.inc
  end
else
  echo "Error: VOUT leaves 1.15 to 1.25 V at some code, or a code was not read"
end
.endc
.end
