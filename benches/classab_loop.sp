ramrail_buffer class-AB control loop, phase margin at rest and driven hard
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
* The gate sits near 1.2 V. drive = 1 loads it with 4.7 kohm to VSS, so the output PMOS
* sources about 0.25 mA, and drive = -1 loads it with 2.2 kohm to VIN, so the output NMOS
* sinks about 0.3 mA. The other device then sits at its minimum current.
.param rup={drive < 0 ? 2.2k : 1g}
.param rdown={drive > 0 ? 4.7k : 1g}
VIN vin 0 {vdd}
VEN en 0 {vdd}
REN en en_h 1k
VA vas 0 0.6
RA vas va 100k
RUP vin vg {rup}
RDOWN vg 0 {rdown}

* DEVICE UNDER TEST
XB vin 0 va vd vg vout ib iref ibf en_h ramrail_buffer
XP vin 0 vg vout ramrail_pass
RL vout vl 10
VL vl 0 1.2
IINJ 0 xb.nsel dc 0 ac 0

.control
op
echo "state vd=$&v(vd) vg=$&v(vg) gp=$&v(xb.gp) gn=$&v(xb.gn) iop=$&@n.xb.xmop.nsg13_hv_pmos[ids] ion=$&@n.xb.xmon.nsg13_hv_nmos[ids]"

* voltage injection
alter @v.xb.vpab[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1k 2g
let tv = -v(xb.nsel)/v(xb.nselg)
set plotv = $curplot

* current injection
alter @v.xb.vpab[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 2g
let ti = -(i(v.xb.vpab) - 1)/i(v.xb.vpab)
let tv = {$plotv}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let dcgain = loopdb[0]
meas ac fc when loopdb=0 fall=1
meas ac phc find loopph at=fc
let pm = 180 + phc
echo "ab_dc_gain_db = $&dcgain"
echo "pm_deg = $&pm"
.endc
.end
