* Ideal stand-ins for the cells of the gate path bench, with a known delay and gain
.param sg_kp=1.4 sg_tau=5n sg_slope=0 sg_highpass=100k sg_pass_on=1
.param sg_pass=1m sg_gate=1.0 sg_swing=0.1 sg_bias=10u sg_iq=50u

.subckt ramrail_levelshift VIN VDDD VSS IN OUT_H OUT_L
bhigh OUT_H VSS v = v(VIN)*(v(IN) > 0.5*v(VDDD))
blow OUT_L VSS v = v(VIN)*(v(IN) <= 0.5*v(VDDD))
rinb INB VSS 1meg
rna NA VSS 1meg
rnb NB VSS 1meg
rxa XA VSS 1meg
rxb XB VSS 1meg
.ends ramrail_levelshift

* Each output sinks sg_bias, which the loads beside it turn into 1 V below VIN.
.subckt ramrail_bias VIN VSS VDDD EN_H MODE_H IB_OTA IB_BUF IREF_AB IB_FAST ENQ_H
benq ENQ_H VSS v = v(EN_H)
iota IB_OTA VSS {sg_bias}
ibuf IB_BUF VSS {sg_bias}
iref IREF_AB VSS {sg_bias}
ifast IB_FAST VSS {sg_bias}
rx X VSS 1meg
rpres PRES VSS 1meg
renq ENQ_L VSS 1meg
rne NE VSS 1meg
rng NG VSS 1meg
rpg PG VSS 1meg
rs S VSS 1meg
rsr SR VSS 1meg
rrm RM VSS 1meg
rsw1 SW1 VSS 1meg
rsw2 SW2 VSS 1meg
rsw3 SW3 VSS 1meg
rsw4 SW4 VSS 1meg
rsw5 SW5 VSS 1meg
rsw6 SW6 VSS 1meg
rsw7 SW7 VSS 1meg
.ends ramrail_bias

* The OTA's bias diode
.subckt sg13_hv_pmos D G S B w=1u l=1u as=0 ad=0 ps=0 pd=0
rdiode S D 100k
.ends sg13_hv_pmos

* The pass current is sg_pass times exp((sg_gate - VG)/sg_swing), carried on linearly past
* e^10, and the copy carries a fiftieth of it into SA. sg_pass_on=0 leaves the drain dry.
.subckt ramrail_pass VIN VSS VG VOUT SA
.func shape(x) {x < 10 ? exp(x) : exp(10)*(x - 9)}
bpass VIN VOUT i = sg_pass_on*sg_pass*shape((sg_gate - v(VG))/sg_swing)
bcopy VIN SA i = sg_pass/50*shape((sg_gate - v(VG))/sg_swing)
.ends ramrail_pass

* GATE PATH
* VG = 1.5 V + INTEG + sg_kp HP(s) V(VOUT) / ((1 + s t1)(1 + s t2)(1 + s t3)), where HP is a high
* pass at sg_highpass and t1, t2, t3 are half, 0.3 and 0.2 of sg_tau times
* (1 mA/I)^sg_slope, I being the pass current that the copy reports at SA. INTEG integrates
* INP - INN at 1e7/s, with a DC gain of 1e6.
.subckt ramrail_buffer VIN VSS INP INN VOUT VG SA IB IREF IBF EN_H ABS ABG
rib IB VIN 100k
riref IREF VIN 100k
ribf IBF VIN 100k
rsa SA VSS 1k
iquiet VIN VSS {sg_iq}
rab ABS VSS 1meg
rgp GP VSS 1meg
rgn GN VSS 1meg
rnref NREF VSS 1meg
rmira MIRA VSS 1meg
rpa PA VSS 1meg
rxl XL VSS 1meg
rxr XR VSS 1meg
ryl YL VSS 1meg
ryr YR VSS 1meg
rtd TD VSS 1meg
rtp TP VSS 1meg
rtns TNS VSS 1meg
rtpb TPB VSS 1meg
rtnsb TNSB VSS 1meg
rhq HQ VSS 1meg
rtq TQ VSS 1meg

gint VSS INTEG INP INN 1m
cint INTEG VSS 100p
rint INTEG VSS 1g

ccouple VOUT X0 1p
rcouple X0 VSS {1/(6.283185307179586*sg_highpass*1p)}
bspeed SPEED VSS v = (max(v(SA), 1e-5)/0.02)^sg_slope
e0 Y0 VSS X0 VSS {sg_kp}
b1 Y0 X1 i = (v(Y0) - v(X1))*v(SPEED)/1k
c1 X1 VSS {0.5*sg_tau/1k}
e1 Y1 VSS X1 VSS 1
b2 Y1 X2 i = (v(Y1) - v(X2))*v(SPEED)/1k
c2 X2 VSS {0.3*sg_tau/1k}
e2 Y2 VSS X2 VSS 1
b3 Y2 X3 i = (v(Y2) - v(X3))*v(SPEED)/1k
c3 X3 VSS {0.2*sg_tau/1k}
bout DRIVE VSS v = 1.5 + v(INTEG) + v(X3)
rout DRIVE VG 1
.ends ramrail_buffer
