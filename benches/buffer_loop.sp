ramrail_buffer follower loop, phase margin over the gate range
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
VIN vin 0 {vdd}
VEN en 0 {vdd}
REN en en_h 1k
VA vas 0 0.5
RA vas va 100k

* DEVICE UNDER TEST
* The 10 ohm return to 1.2 V stands in for the regulator holding VOUT.
XB vin 0 va vd vg vout ib iref ibf en_h ramrail_buffer
XP vin 0 vg vout ramrail_pass
RL vout vl 10
VL vl 0 1.2
IINJ 0 vg dc 0 ac 0

.control
let pm_worst = 1000
let vd_worst = 0
let vd_low = 10
foreach vaval 0 0.3 0.45 0.6 0.75 0.85 0.95 1.0 1.05 1.1 1.2 1.3
  alter VA dc = $vaval
  op
  let vdop = v(vd)
  set plotop = $curplot

  * voltage injection
  alter @v.xb.vpfb[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 2g
  let tv = -v(vg)/v(xb.fbi)
  set plotv = $curplot

  * current injection
  alter @v.xb.vpfb[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 2g
  let ti = -(i(v.xb.vpfb) - 1)/i(v.xb.vpfb)
  let tv = {$plotv}.tv
  let vdv = {$plotop}.vdop
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fc when loopdb=0 fall=1
  meas ac phc find loopph at=fc
  let pm = 180 + phc
  echo "point va=$vaval vd=$&vdv fc=$&fc pm=$&pm"

  * worst over the gate range
  if vdv lt const.vd_low
    let const.vd_low = vdv
  end
  if vdv ge 0.44
    if pm lt const.pm_worst
      let const.pm_worst = pm
      let const.vd_worst = vdv
    end
  end
  destroy $plotop $plotv
end
echo "pm_deg = $&const.pm_worst"
echo "pm_worst_vd = $&const.vd_worst"
echo "vd_lowest = $&const.vd_low"
.endc
.end
