* Ideal stand-ins for the cells around the buffer benches, with known figures
.param sb_gain=1000 sb_slope=0 sb_pole1=100k sb_pole2=20meg sb_pole3=1t sb_mid=1.0 sb_offset=0
.param sb_highpass=0 sb_delay=0 sb_hump=0 sb_hump_f=200meg sb_hump_q=5 sb_fail=0
.param sb_ab_gain=30 sb_ab_pole1=1meg sb_ab_pole2=100meg
.param sb_iq=30u sb_iq_slope=4u sb_iref=3.5u sb_iref_slope=0.5u sb_top=0.5 sb_sourcing=0.4 sb_sinking=0.6
.param sb_pass=1m sb_pass_gate=1.0 sb_pass_swing=0.1 sb_sense=0 sb_sense_r=1k
.param sb_pairs=0.05u sb_pairs_slope=0.1u sb_floor=0.3u sb_clamp=2u

.subckt ramrail_levelshift VIN VDDD VSS IN OUT_H OUT_L
bhigh OUT_H VSS v = v(VIN)*(v(IN) > 0.5*v(VDDD))
blow OUT_L VSS v = v(VIN)*(v(IN) <= 0.5*v(VDDD))
rinb INB VSS 1meg
rna NA VSS 1meg
rnb NB VSS 1meg
rxa XA VSS 1meg
rxb XB VSS 1meg
.ends ramrail_levelshift

.subckt ramrail_bias VIN VSS VDDD EN_H MODE_H IB_OTA IB_BUF IREF_AB IB_FAST ENQ_H
benq ENQ_H VSS v = v(EN_H)
iota IB_OTA VSS 1u
ibuf IB_BUF VSS 2u
iref IREF_AB VSS 3u
ifast IB_FAST VSS 2u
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

* The pass current is sb_pass times exp((sb_pass_gate - VG)/sb_pass_swing), carried on
* linearly past e^10, and the copy carries a fiftieth of it into SA through 100 Gohm of
* output resistance. The gate is 10 pF, driven through the buffer's 1 ohm, and the output
* 20 nF, which keeps the fast loop of the summing bench stable with a flat buffer gain.
.subckt ramrail_pass VIN VSS VG VOUT SA
.func shape(x) {x < 10 ? exp(x) : exp(10)*(x - 9)}
bpass VIN VOUT i = sb_pass*shape((sb_pass_gate - v(VG))/sb_pass_swing)
bcopy VIN SA i = sb_pass/50*shape((sb_pass_gate - v(VG))/sb_pass_swing)
rcopy SA VSS 100g
cgate VG VSS 10p
cout VOUT VSS 20n
.ends ramrail_pass

.subckt ramrail_divider VOUT VSS FB FBF C0_H C1_H C2_H C3_H C4_H C0_L C1_L C2_L C3_L C4_L
rtop VOUT FBF 1meg
rbottom FBF VSS 1meg
rfb FBF FB 1k
.ends ramrail_divider

* FOLLOWER
* VG = sb_mid + A(s) (INP - INN + sb_offset + sb_sense V(SA)), with
* A(s) = sb_gain (1 + sb_slope (V(INP) - 1)) exp(-s sb_delay) / ((1 + s/p1)(1 + s/p2)(1 + s/p3))
* and, for sb_hump = 1, a resonance of sb_hump_q at sb_hump_f after the poles. For sb_highpass
* above 0 the gain also passes a first-order high pass at that frequency. VG - sb_mid is
* linear within 1.2 V and flattens beyond, so that an unstable loop's transient stays bounded
* as a real one does.
* CLASS-AB LOOP
* ABS = -sb_ab_gain ABG / ((1 + s/p1)(1 + s/p2)), driven through 1 ohm, and ABG is 10 pF.
* PROBED DEVICES
* Diode-connected kit devices carry forced currents, limited to 2 mA, so that the
* benches' probes read them. Each diode has 1 Mohm beside it, whose current its source
* adds, so that Newton does not start from a node with no conductance. The output pair's quiescent current and the NREF current vary as the logarithm
* of the pass current, the inactive device drops to its minimum while the other drives
* 0.1 mA or more, or while INP is at VIN, and the pairs' differential current and tail
* follow the copy's current.
.subckt ramrail_buffer VIN VSS INP INN VOUT VG SA IB IREF IBF EN_H ABS ABG
rib IB VIN 100k
riref IREF VIN 100k
ribf IBF VIN 100k
rsa SA VSS {sb_sense_r}
bfail FAIL VSS i = (sb_fail > 0)*(v(INP) < sb_fail)*(1m + 1m*v(FAIL)^2)
rfail FAIL VSS 1k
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

bamp a1 VSS v = sb_gain*(1 + sb_slope*(v(INP) - 1))*(v(INP) - v(INN) + sb_offset + sb_sense*v(SA))
chighpass a1 h1 {1/(6.283185307179586*1k*max(sb_highpass, 1))}
rhighpass h1 VSS 1k
bhighpass h2 VSS v = sb_highpass > 0 ? v(h1) : v(a1)
r1 h2 a2 1k
c1 a2 VSS {1/(6.283185307179586*1k*sb_pole1)}
e2 a3 VSS a2 VSS 1
r2 a3 a4 1k
c2 a4 VSS {1/(6.283185307179586*1k*sb_pole2)}
e3 a5 VSS a4 VSS 1
r3 a5 a6 1k
c3 a6 VSS {1/(6.283185307179586*1k*sb_pole3)}
e4 a7 VSS a6 VSS 1
bidle din VSS v = sb_delay > 0 ? v(a7) : 0
tdelay din VSS d1 VSS z0=50 td={max(sb_delay, 1n)}
rdelay d1 VSS 50
bdelay d2 VSS v = sb_delay > 0 ? v(d1) : v(a7)
rhump d2 a8 {sb_hump > 0 ? 1/(6.283185307179586*sb_hump_f*1n*sb_hump_q) : 1k}
lhump a8 a9 {1/((6.283185307179586*sb_hump_f)^2*1n)}
chump a9 VSS 1n
ehump a10 VSS a9 VSS 1
by Y VSS v = sb_hump > 0 ? v(a10) : v(d2)
bout a11 VSS v = sb_mid + (abs(v(Y)) < 1.2 ? v(Y) : sgn(v(Y))*(1.2 + 0.3*tanh((abs(v(Y)) - 1.2)/0.3)))
rout a11 VG 1

eab1 b1 VSS ABG VSS {-sb_ab_gain}
rab1 b1 b2 1k
cab1 b2 VSS {1/(6.283185307179586*1k*sb_ab_pole1)}
eab2 b3 VSS b2 VSS 1
rab2 b3 b4 1k
cab2 b4 VSS {1/(6.283185307179586*1k*sb_ab_pole2)}
eab3 b5 VSS b4 VSS 1
rab3 b5 ABS 1
cabg ABG VSS 10p

bflow FLOW VSS v = v(a11) - v(VG)
bcopy COPY VSS v = v(SA)/sb_sense_r
blog LOAD VSS v = max(ln(max(50*v(COPY), 1e-15)/5e-6), -3)
bquiet QUIET VSS v = sb_iq + sb_iq_slope*v(LOAD)
bop DP VSS i = min(max(v(QUIET) + max(v(FLOW), 0) - v(QUIET)*(1 - sb_sinking)*min(max(-v(FLOW), 0)/1e-4, 1), 0), 2m) + (v(VIN) - v(DP))/1meg
rdp VIN DP 1meg
bon VIN DN i = min(max((v(INP) > v(VIN) - 1m) ? sb_top*v(QUIET) : v(QUIET) + max(-v(FLOW), 0) - v(QUIET)*(1 - sb_sourcing)*min(max(v(FLOW), 0)/1e-4, 1), 0), 2m) + v(DN)/1meg
rdn DN VSS 1meg
bnref VIN DR i = min(max(sb_iref + sb_iref_slope*v(LOAD), 0), 2m) + v(DR)/1meg
rdr DR VSS 1meg
XMOP DP DP VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMON DN DN VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNREF DR DR VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

btail TAIL VSS v = sb_floor + (sb_clamp - sb_floor)*min(50*v(COPY)/1m, 1)
bdiff DIFF VSS v = sb_pairs + sb_pairs_slope*50*v(COPY)/1m
bp1 P1 VSS i = min(max(v(TAIL)/2 + v(DIFF)/4, 0), 2m) + (v(VIN) - v(P1))/1meg
rdp1 VIN P1 1meg
bp2 P2 VSS i = min(max(v(TAIL)/2 - v(DIFF)/4, 0), 2m) + (v(VIN) - v(P2))/1meg
rdp2 VIN P2 1meg
bn1 VIN N1 i = min(max(v(TAIL)/2 - v(DIFF)/4, 0), 2m) + v(N1)/1meg
rdn1 N1 VSS 1meg
bn2 VIN N2 i = min(max(v(TAIL)/2 + v(DIFF)/4, 0), 2m) + v(N2)/1meg
rdn2 N2 VSS 1meg
XMIP1 P1 P1 VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIP2 P2 P2 VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIN1 N1 N1 VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMIN2 N2 N2 VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends ramrail_buffer
