ramrail trim range, VOUT at every code, 1 mA in fast mode
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 fast=1 mode_after=1 code=0 csram=0
.param t_first=200u t_code=40u
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

* The code pins take a count from the bench in place of the harness's fixed
* code. Code N is applied from t_first + N t_code, with 10 ns edges; VOUT is
* read over the last 4 us of each 40 us code, for the slow loop's settling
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
tran 20n 1480u
let vout_code = vector(32)
let k = 0
while k < 32
  let t_from = 200u + k*40u + 36u
  let t_to = 200u + k*40u + 40u
  meas tran vk avg v(vout) from=$&t_from to=$&t_to
  let vout_code[k] = vk
  let vk_mv = vk*1000
  echo "code $&k vout $&vk_mv mV"
  let k = k + 1
end
let steps = vout_code[1,31] - vout_code[0,30]
let span = (vout_code[31] - vout_code[0])*1000
let step_max = vecmax(steps)*1000
let step_min = vecmin(steps)*1000
let v0 = vout_code[0]*1000
let v16 = vout_code[16]*1000
let v31 = vout_code[31]*1000
echo "span_mv = $&span"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "vout_code0_mv = $&v0"
echo "vout_code16_mv = $&v16"
echo "vout_code31_mv = $&v31"
.endc
.end
