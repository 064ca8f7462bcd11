ramrail load regulation, fast mode, 0 to 10 mA
.param t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0

.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* LOAD STEP
* The step is slow so that both points are settled DC values.
vload ctrl 0 pwl(0 0 40u 0 45u 10m)
xload vout 0 ctrl sram_sink

.control
save v(vout)
tran 20n 80u
meas tran vout_zero_v avg v(vout) from=35u to=40u
meas tran vout_full_v avg v(vout) from=75u to=80u
let loadreg = abs(vout_zero_v - vout_full_v)*1000
let vzero = vout_zero_v*1000
echo "loadreg_mv = $&loadreg"
echo "vout_zero_mv = $&vzero"
.endc
.end
