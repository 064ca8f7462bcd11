ramrail_buffer follower loop, phase margin and follower error over the gate range
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vin_run={vdd}

* SUPPLY AND CONTROLS
VIN vin 0 {vdd}
VDDD src_vddd 0 {vddd}
RDDD src_vddd vddd 10
VEN src_en 0 {vdd}
REN src_en en_h 1k
VMODE src_mode 0 {fast*vdd}
RMODE src_mode mode_h 1k
VA src_va 0 0.5
RA src_va va 100k

* The translator cannot lift VD above the replica's floor point, so the top of the
* gate range is reached by forcing VD through 1 kohm with VA at zero.
VDF src_vd 0 {vdd}
RDF src_vd vd 1g

* BIAS AND OTA BIAS INPUT
XBIAS vin 0 vddd en_h mode_h ib_ota ib iref ibf enq_h ramrail_bias
XOTAB ib_ota ib_ota vin vin sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* DEVICE UNDER TEST
* The 10 ohm return to 1.2 V stands in for the regulator holding VOUT.
XB vin 0 va vd vg vout ib iref ibf enq_h ramrail_buffer
XP vin 0 vg vout ramrail_pass
RL vout vl 10
VL vl 0 1.2
IINJ 0 vg dc 0 ac 0

.control
* Figures that outlive each point's plots are kept as variables.
set pm_worst = 1000
set vd_worst = 0
set vd_low = 10
set vd_high = 0
set err_worst = 0

* A negative entry forces VD to VIN plus that value.
foreach point 0 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1.0 1.05 1.1 1.2 -0.3 -0.15 -0.03
  let pointval = $point
  if pointval lt 0
    alter VA dc = 0
    let vforce = vin_run + pointval
    alter VDF dc = $&vforce
    alter RDF = 1k
  else
    alter VA dc = $point
    alter RDF = 1g
  end
  op
  let vdn = v(vd)
  let errn = (v(vg) - v(vd))*1000
  set vd_now = "$&vdn"
  set err_now = "$&errn"
  destroy $curplot

  * VOLTAGE INJECTION
  alter @v.xb.vpfb[acmag] = 1
  alter IINJ acmag = 0
  ac dec 20 1k 2g
  let tv = -v(vg)/v(xb.fbi)
  set pv = $curplot

  * CURRENT INJECTION
  alter @v.xb.vpfb[acmag] = 0
  alter IINJ acmag = 1
  ac dec 20 1k 2g
  let iy = -i(v.xb.vpfb)
  let ti = (1 - iy)/iy
  let loop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fc when loopdb=0 fall=1
  meas ac phc find loopph at=fc
  let pm = 180 + phc
  echo "point $point vd=$vd_now error_mv=$err_now fc=$&fc pm=$&pm"

  * WORST OVER THE GATE RANGE
  if $vd_now lt $vd_low
    set vd_low = "$vd_now"
  end
  if $vd_now gt $vd_high
    set vd_high = "$vd_now"
  end
  if $vd_now ge 0.44
    if pm lt $pm_worst
      set pm_worst = "$&pm"
      set vd_worst = "$vd_now"
    end
    if abs($err_now) gt abs($err_worst)
      set err_worst = "$err_now"
    end
  end
  destroy $pv $curplot
end

echo "pm_deg = $pm_worst"
echo "pm_worst_vd = $vd_worst"
echo "follow_error_mv = $err_worst"
echo "vd_lowest = $vd_low"
echo "vd_highest = $vd_high"
.endc
.end
