Worst-of selection over a list of figures

r1 1 0 1k
v1 1 0 1

.control
op
set worst_values = ( 40.5 -12.25 )
.include benches/inc/worst.inc

set figure_name = lowest
let figure_value = $worst_low
.include benches/inc/figure.inc
set figure_name = highest
let figure_value = $worst_high
.include benches/inc/figure.inc
.endc
.end
