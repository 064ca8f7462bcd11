ramrail load step droop, fast mode, 0.1 to 10 mA in 100 ns
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD STEP
* 0.1 mA from enable, so that the regulator settles at the step's lower load.
vload ctrl 0 pwl(0 0 3u 0 4u 0.1m 150u 0.1m 150.1u 10m)
xload vout 0 ctrl sram_sink

.control
save v(vout)
tran 20n 200u
meas tran vout_before avg v(vout) from=140u to=150u
meas tran vout_min min v(vout) from=150u to=200u
meas tran vout_end avg v(vout) from=195u to=200u
let droop = (vout_before - vout_min)*1000
let vbefore = vout_before*1000
let vend = vout_end*1000
echo "droop_mv = $&droop"
echo "droop_vout_before_mv = $&vbefore"
echo "droop_vout_end_mv = $&vend"
.endc
.end
