comparator offset by strobed bisection

* SUPPLIES
vin vin_s 0 {vdd}
rin vin_s vin 1
cvin vin 0 100p
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1

* INPUTS
* INP is the regulator output behind its 50 pF, INN the tester's VTRIM behind 1 kohm and 1 pF.
vinp inp_s 0 1.2
rinp inp_s inp 1k
cinp inp 0 50p
vinn inn_s 0 1.2
rinn inn_s inn 1k
cinn inn 0 1p

* STROBE
vstb stb_s 0 pulse(0 {vddd} 1u 1n 1n 1u 10u)
rstb stb_s stb 1k
xls vin vddd 0 stb strobe_h strobe_l ramrail_levelshift

* DEVICE
xdut vin 0 vddd inp inn strobe_h out_d ramrail_comparator

* LOGIC INPUT LOAD
xlp out_dn out_d vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln out_dn out_d 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwn out_dn 0 5f

* 1 Tohm from every node to ground, since one mismatch sample stopped with "timestep too
* small" at the strobe edge (doc/notes, "Timestep too small at the supply node").
.option gear reltol=1e-4 rshunt=1e12

.control
save v(out_d) v(vddd) v(inp) v(inn)

* BISECTION OF INP - INN
* OUT_D high means INP - INN is above the offset. Fourteen steps resolve 40 mV to 2.5 uV.
set bisect_source = vinn
set bisect_center = 1.2
set bisect_span = 20m
set bisect_steps = 14
set bisect_tran = ( 2n 2.5u )
set bisect_time = 2.4u
set bisect_output = out_d
set bisect_supply = vddd
.include benches/inc/bisect.inc

set figure_name = offset_mv
let figure_value = bisect_offset_mv
.include benches/inc/figure.inc
.endc
.end
