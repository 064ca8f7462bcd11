ramrail output noise, fast mode at 10 mA
.param powered=1 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
* Integration and optran step: the settings that converged at every corner
* (failure note "Operating point lands in the off state or in another state").
.option method=trap reltol=1e-4 rshunt=1e12

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo
vctl ctl 0 10m
xload vout 0 ctl sram_sink

* The reference comes through a noiseless 1 kohm in the harness, so the figure is
* the regulator's own noise. The running state is seeded as in the stability bench.
.nodeset v(vout)=1.2 v(xdut.xcore.fb)=0.6 v(xdut.xcore.xbias.ng)=0.61
.nodeset v(xdut.xcore.xbias.x)=0 v(xdut.xcore.xbias.s)=0
.nodeset v(xdut.xcore.va)=0.45 v(xdut.xcore.vd)=1.33 v(xdut.vg)=1.33 v(xdut.xcore.mir)=0.58
.nodeset v(xdut.xcore.xota.naid)=0 v(xdut.xcore.xota.nbid)=0
.nodeset v(xdut.xcore.xota.tapg)={vin_run} v(xdut.xcore.xota.ntap)=0 v(xdut.xcore.xota.pup)={vin_run}

.control
* The operating point comes from a transient from power-up, as in the stability bench.
optran 0 0 0 50n 200u 5u
alter vref acmag = 1
noise v(vout) vref dec 20 100 100k
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
