ramrail output noise, fast mode at 10 mA
.param powered=1 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after=1 fast=1 code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=trap reltol=1e-4 rshunt=1e12

* EN reaches the macro through 2 us of RC, so that the transient operating point enables
* the regulator after its supplies have ramped. With EN ramping together with VIN and
* VDDD, the rail stayed near 60 mV at 10 mA.
xdut vin 0 vout vddd ref vtrim en_late mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo
renlate en en_late 200k
cenlate en_late 0 10p
vctl ctl 0 10m
xload vout 0 ctl sram_sink

.control
* OPERATING POINT
* gmin and source stepping do not converge with both loops closed, so the state comes from
* 40 us of transient from power-up, and the noise analysis repeats that transient.
optran 0 0 0 10n 40u 1u
op
let settled = (v(vout) gt 1.17) and (v(vout) lt 1.23) and (abs(v(xdut.xcore.fb) - 0.6) lt 5m)
let settled = settled and (v(xdut.xcore.ib_ota) lt v(vin) - 0.3) and (v(xdut.xcore.ib_buf) lt v(vin) - 0.3)
let settled = settled and (v(xdut.xcore.iref_ab) lt v(vin) - 0.3)
let state_vout = v(vout)
let state_fb = v(xdut.xcore.fb)
echo "state vout=$&state_vout fb=$&state_fb"

* NOISE
* The reference reaches the regulator through a noiseless 1 kohm, so the figure is the
* regulator's own noise.
if settled
  alter vref acmag = 1
  noise v(vout) vref dec 20 100 100k
  setplot noise2
  set figure_name = vn_uvrms
  let figure_value = onoise_total*1e6
  .include benches/inc/figure.inc
else
  echo "Error: the operating point is not the settled, regulating state"
end
.endc
.end
