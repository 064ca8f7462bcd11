ramrail load regulation, fast mode, 0 to 10 mA
.param powered=1 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* Integration and optran step: the settings that converged at every corner
* (failure note "Operating point lands in the off state or in another state").
.option method=trap reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo
vctl ctl 0 0
xload vout 0 ctl sram_sink

* Both points are DC values, so they come from operating points. The running
* state is seeded as in the stability bench, since the op has an off state.
.nodeset v(vout)=1.2 v(xdut.xcore.fb)=0.6 v(xdut.xcore.xbias.ng)=0.61
.nodeset v(xdut.xcore.xbias.x)=0 v(xdut.xcore.xbias.s)=0
.nodeset v(xdut.xcore.va)=0.45 v(xdut.xcore.vd)=1.33 v(xdut.vg)=1.33 v(xdut.xcore.mir)=0.58
.nodeset v(xdut.xcore.xota.naid)=0 v(xdut.xcore.xota.nbid)=0
.nodeset v(xdut.xcore.xota.tapg)={vin_run} v(xdut.xcore.xota.ntap)=0 v(xdut.xcore.xota.pup)={vin_run}

.control
* Each point comes from a transient from power-up, since gmin and source
* stepping do not converge with the loop closed. At no load the start-up is
* slow, so that transient runs longer.
optran 0 0 0 50n 600u 10u
op
let vout_zero = v(vout)
set zero_plot = $curplot
optran 0 0 0 50n 200u 10u
alter vctl dc = 10m
op
let vout_zero = {$zero_plot}.vout_zero
let vout_full = v(vout)
if vout_zero < 1 or vout_full < 1
  echo "Error: the regulator is off at an operating point"
end
let loadreg = abs(vout_zero - vout_full)*1000
let vzero = vout_zero*1000
let vfull = vout_full*1000
echo "loadreg_mv = $&loadreg"
echo "vout_zero_mv = $&vzero"
echo "vout_full_mv = $&vfull"
.endc
.end
