ramrail_buffer class-AB bias and minimum current, from transients
.param ib={fast ? 2u : 0.5u} iref={fast ? 3u : 0.75u} ibf={fast ? 2u : 0.5u}
.option method=gear reltol=1e-4

* BENCH BIAS
* NMOS mirrors fed by bench current sources stand in for ramrail_bias until it lands.
IBB vin nbb {ib}
RBB vin nbb 20meg
XMB1 nbb nbb 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMB2 ib nbb 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
IBR vin nbr {iref}
RBR vin nbr 20meg
XMR1 nbr nbr 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMR2 iref nbr 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
IBF vin nbf {ibf}
RBF vin nbf 20meg
XMF1 nbf nbf 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMF2 ibf nbf 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* SUPPLY AND CONTROLS
* kab in the control section is W2 L12 / (L2 W12) of the cell.
* Each state starts with EN low and enables at 1 us. Currents are averaged
* over the last 5 us of 30 us.
VIN vin 0 {vdd}
VEN en 0 pulse(0 {vdd} 1u 100n 100n 1 2)
REN en en_h 1k
VA vas 0 0.6
RA vas va 100k
RUP vin vg 1g
RDOWN vg 0 1g

* DEVICE UNDER TEST
XB vin 0 va vd vg vout ib iref ibf en_h ramrail_buffer
XP vin 0 vg vout ramrail_pass
RL vout vl 10
VL vl 0 1.2

.control
let kab = 4
let iq = 0
let iq_ratio = 0
let ratio_top = 0
let ratio_up = 0
let vg_top = 0
save v(vg) v(vd) @n.xb.xmop.nsg13_hv_pmos[ids] @n.xb.xmon.nsg13_hv_nmos[ids] @n.xmr2.nsg13_hv_nmos[ids]

* QUIESCENT
tran 20n 30u
meas tran iop avg @n.xb.xmop.nsg13_hv_pmos[ids] from=25u to=30u
meas tran ion avg @n.xb.xmon.nsg13_hv_nmos[ids] from=25u to=30u
meas tran irefm avg @n.xmr2.nsg13_hv_nmos[ids] from=25u to=30u
meas tran vgq find v(vg) at=30u
let iq = (iop + ion)/2
let const.iq = iq
let const.iq_ratio = iq/(2*const.kab*irefm)

* HIGHEST GATE, VA AT ZERO
alter VA dc = 0
tran 20n 30u
meas tran ion_top avg @n.xb.xmon.nsg13_hv_nmos[ids] from=25u to=30u
meas tran vg_high find v(vg) at=30u
let const.ratio_top = ion_top/const.iq
let const.vg_top = vg_high

* OUTPUT PMOS SOURCING
alter VA dc = 0.6
alter RDOWN = 4.7k
tran 20n 30u
meas tran ion_hard avg @n.xb.xmon.nsg13_hv_nmos[ids] from=25u to=30u
let const.ratio_up = ion_hard/const.iq

* OUTPUT NMOS SINKING
alter RDOWN = 1g
alter RUP = 2.2k
tran 20n 30u
meas tran iop_hard avg @n.xb.xmop.nsg13_hv_pmos[ids] from=25u to=30u
let ratio_down = iop_hard/const.iq
let imin_ratio = min(const.ratio_top, min(const.ratio_up, ratio_down))

let iq_ua = const.iq*1e6
echo "iq_ua = $&iq_ua"
echo "iq_ratio = $&const.iq_ratio"
echo "imin_ratio = $&imin_ratio"
echo "vg_top_v = $&const.vg_top"
.endc
.end
