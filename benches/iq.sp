ramrail quiescent current at zero load
.param powered=0 t_vin=1u vin_run={vdd} vddd_run={vddd} t_en=2u t_mode=1 mode_after={fast} code=16 csram=0
.include benches/inc/harness.inc
.include cells/ramrail_ldo.sp
.option method=gear reltol=1e-4

* The comparator runs from its own supply here so that its current stays out of the figure.
xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp vg vg vinc ramrail_core

.control
save v(vout) i(vvin)
tran 20n 200u
meas tran iin avg i(vvin) from=180u to=200u
meas tran vout_v avg v(vout) from=180u to=200u
let iq = -iin*1e6
echo "iq_ua = $&iq"
echo "iq_vout_v = $&vout_v"
.endc
.end
