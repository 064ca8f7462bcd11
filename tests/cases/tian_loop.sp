Tian's method on a loop of known gain built from ideal elements
.param gain=1000 pole1=1k pole2=1meg pole3=1t rout=1k rin=10k
.param twopi=6.283185307179586

* LOOP
* Three buffered RC poles, an inverting gain and a driver with output resistance rout into a
* load rin, so that T(s) = gain rin / (rin + rout) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)).
e1 n1 0 in 0 {-gain}
r1 n1 n2 1k
c1 n2 0 {1/(twopi*1k*pole1)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(twopi*1k*pole2)}
e3 n5 0 n4 0 1
r3 n5 n6 1k
c3 n6 0 {1/(twopi*1k*pole3)}
e4 n7 0 n6 0 1
rout n7 drv {rout}
rin in 0 {rin}

* PROBE
vinj in drv dc 0 ac 0
iinj 0 drv dc 0 ac 0

.control
set loop_probe = vinj
set loop_inject = iinj
set loop_input = in
set loop_driven = drv
set loop_sweep = ( dec 40 1 1g )
.include benches/inc/tian.inc

set figure_name = crossover_hz
let figure_value = $loop_fc_hz
.include benches/inc/figure.inc
set figure_name = pm_deg
let figure_value = $loop_pm_deg
.include benches/inc/figure.inc
set figure_name = gain_db
let figure_value = $loop_gain_db
.include benches/inc/figure.inc
.endc
.end
