bias start-up on a VIN ramp and mode ratio of the buffer reference
.param vin={vdd}
.param tstart=1u
.param ramp=1u
.param rise={ramp}
.param tfinal={tstart + rise}
.param tmode={tfinal + 30u}
.param tstop={tfinal + 60u}

* SUPPLIES
VIN src_vin 0 pwl(0 0 {tstart} 0 {tfinal} {vin})
RIN src_vin vin 1
VDDD src_vddd 0 {vddd}
RDDD src_vddd vddd 10

* CONTROL INPUTS
* EN is high from the start and MODE falls once the fast-mode current has settled.
VEN src_en 0 {vddd}
REN src_en en 1k
VMODE src_mode 0 pwl(0 {vddd} {tmode} {vddd} {tmode + 5n} 0)
RMODE src_mode mode 1k
XLSE vin vddd 0 en en_h en_l ramrail_levelshift
XLSM vin vddd 0 mode mode_h mode_l ramrail_levelshift

* DEVICE UNDER TEST
XB vin 0 vddd en_h mode_h ib_ota ib_buf iref_ab ib_fast enq_h ramrail_bias

* RECEIVER DIODES
* Zero-volt probes read each sink's current into the diode that receives it.
VPO vin po 0
XLO ib_ota ib_ota po vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPB vin pb 0
XLB ib_buf ib_buf pb vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPR vin pr 0
XLR iref_ab iref_ab pr vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPF vin pf 0
XLF ib_fast ib_fast pf vin sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CEN enq_h 0 20f

.option method=gear reltol=1e-4
.csparam tfinal={tfinal}
.csparam tmode={tmode}
.csparam tstop={tstop}
.tran 2n {tstop} 0 0.2u

.control
save i(VPO) i(VPB) i(VPR) i(VPF) i(VIN)
run

* SETTLED CURRENTS
let fast_from = tmode - 5u
let lp_from = tstop - 5u
meas tran iref_fast avg i(VPR) from=$&fast_from to=$&tmode
meas tran iref_lp avg i(VPR) from=$&lp_from to=$&tstop
meas tran ota_fast avg i(VPO) from=$&fast_from to=$&tmode
meas tran ota_lp avg i(VPO) from=$&lp_from to=$&tstop
meas tran buf_fast avg i(VPB) from=$&fast_from to=$&tmode
meas tran buf_lp avg i(VPB) from=$&lp_from to=$&tstop
meas tran fastin_fast avg i(VPF) from=$&fast_from to=$&tmode
meas tran fastin_lp avg i(VPF) from=$&lp_from to=$&tstop
meas tran supply_fast avg i(VIN) from=$&fast_from to=$&tmode
meas tran supply_lp avg i(VIN) from=$&lp_from to=$&tstop

* START TIME
* The last sample off by more than 5% before the mode change ends the start-up.
let error = abs(i(VPR) / iref_fast - 1)
let outside = (error gt 0.05) * (time lt tmode)
let last_outside = vecmax(outside * time)
* On a slow ramp I_REF is within 5% before VIN is final, so the time from VIN
* final is zero; the signed time is printed beside it, negative in that case.
let start_signed_us = (last_outside - tfinal) * 1e6
let start_us = start_signed_us
if start_us lt 0
  let start_us = 0
end
let iref_ratio = iref_fast / iref_lp

* REPORT
let iref_fast_ua = iref_fast * 1e6
let iref_lp_ua = iref_lp * 1e6
let ib_ota_fast_ua = ota_fast * 1e6
let ib_ota_lp_ua = ota_lp * 1e6
let ib_buf_fast_ua = buf_fast * 1e6
let ib_buf_lp_ua = buf_lp * 1e6
let ib_fast_fast_ua = fastin_fast * 1e6
let ib_fast_lp_ua = fastin_lp * 1e6
let iq_bias_fast_ua = (-supply_fast - iref_fast - ota_fast - buf_fast - fastin_fast) * 1e6
let iq_bias_lp_ua = (-supply_lp - iref_lp - ota_lp - buf_lp - fastin_lp) * 1e6
echo "start_us = $&start_us"
echo "start_signed_us = $&start_signed_us"
echo "iref_ratio = $&iref_ratio"
echo "iref_fast_ua = $&iref_fast_ua"
echo "iref_lp_ua = $&iref_lp_ua"
echo "ib_ota_fast_ua = $&ib_ota_fast_ua"
echo "ib_ota_lp_ua = $&ib_ota_lp_ua"
echo "ib_buf_fast_ua = $&ib_buf_fast_ua"
echo "ib_buf_lp_ua = $&ib_buf_lp_ua"
echo "ib_fast_fast_ua = $&ib_fast_fast_ua"
echo "ib_fast_lp_ua = $&ib_fast_lp_ua"
echo "iq_bias_fast_ua = $&iq_bias_fast_ua"
echo "iq_bias_lp_ua = $&iq_bias_lp_ua"
.endc
.end
