ramrail quiescent current at zero load
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

* The comparator runs from its own supply here so that its current stays out of the figure.
xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp vg vg va va vinc ramrail_core

.control
save v(vout) i(vvin)
tran 20n 35u
meas tran iin avg i(vvin) from=30u to=35u
meas tran iin_early avg i(vvin) from=30u to=32.5u
meas tran iin_late avg i(vvin) from=32.5u to=35u
meas tran vout_v avg v(vout) from=30u to=35u

* REGULATION CHECK
* A rail outside 1.2 V +-5% is not regulating, and its input current is no quiescent current.
set band_node = vout
set band_min = 1.14
set band_max = 1.26
set band_from = 30u
set band_to = 35u
.include benches/inc/band.inc

* The window starts 28 us after enable. A current that still moves by 1% across it
* has not settled from the start-up.
let drift = abs(iin_late - iin_early) gt 0.01*abs(iin)
if drift
  echo "Error: the input current still drifts over the averaging window"
end

* FIGURES
if ($band_inside eq 1) and (drift eq 0)
  let figure_value = -iin*1e6
end
set figure_name = iq_ua
.include benches/inc/figure.inc
set figure_name = iq_vout_v
let figure_value = vout_v
.include benches/inc/figure.inc
.endc
.end
