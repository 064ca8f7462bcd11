Settling measure on piecewise-linear waveforms of known settling time and overshoot

* WAVEFORMS
* overshoot: up to 1.5 V at 6 us, then a straight fall that enters the 2% band (1.224 V) at 15.2 us
* rise: up from below with no overshoot, into the band (1.176 V) at 14.8 us
* step: settled by 10 us, then a 60 mV step at 20 us that falls back into the band at 23.6 us
* ring: still swinging by 100 mV when the run ends
* drift: in the band from 10 us, but still rising by 6 mV over the last 4 us, so not final
vovershoot overshoot 0 pwl(0 0 5u 0 6u 1.5 16u 1.2 40u 1.2)
vrise rise 0 pwl(0 0 5u 0 15u 1.2 40u 1.2)
vstep step 0 pwl(0 0 5u 0 10u 1.2 20u 1.2 20.01u 1.26 26u 1.2 40u 1.2)
vring ring 0 pwl(0 0 5u 0 6u 1.2 30u 1.2 32u 1.3 34u 1.1 36u 1.3 38u 1.1 40u 1.3)
vdrift drift 0 pwl(0 0 5u 0 10u 1.2 36u 1.2 40u 1.206)
rovershoot overshoot 0 1k
rrise rise 0 1k
rstep step 0 1k
rring ring 0 1k
rdrift drift 0 1k

.control
save v(overshoot) v(rise) v(step) v(ring) v(drift)
tran 10n 40u
set settle_node = overshoot
set settle_from = 5u
set settle_stop = 40u
set settle_window = 4u
set settle_flat_mv = 1
.include benches/inc/settle.inc

set figure_name = settle_us
let figure_value = $settle_us
.include benches/inc/figure.inc
set figure_name = overshoot_mv
let figure_value = $overshoot_mv
.include benches/inc/figure.inc
set figure_name = final_v
let figure_value = $final_v
.include benches/inc/figure.inc
.endc
.end
