.subckt ramrail_buffer VIN VSS VA VD VG FAST IB IREF IBF EN_H

* ENABLE
XMENBP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic inverter, no static load
XMENBN ENB EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic inverter
XMOFFVG VG EN_H VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; parks the pass gate at VIN, only gate charge to move
XMOFFGP GP EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; output PMOS off
XMOFFGN GN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; output NMOS off
XMOFFIB IB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias diodes off
XMOFFIR IREF EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias diodes off
XMOFFIF IBF EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias diodes off
XMOFFPC VBPC EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cascode bias off
XMOFFSE SENSE EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; selector mirror off
XMOFFNB NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS bias off
XMOFFNF NF ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS bias off
XMOFFNR NREF ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mesh reference off
XMOFFNS NSEL ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mesh control off
XMOFFMA MIRA ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; summing mirror off

* TRANSLATOR
XMTR VD VA TRS VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; 120 uA at VGS 1.0 V, 5.2 uA/um at L 1u, slow table
XMTRS TRS EN_H VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; series enable, under 10 mV at 120 uA
XMREP VD VD VIN VIN sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; one finger of the pass array, 1:100
* Keep a floor current in the replica so VD stays below VIN when VA is at the bottom of
* its range. Without it leakage lifts VD above VIN and the follower saturates.
XMTRF VD NB VSS VSS sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 10 nA, 1/200 of an NMOS unit, pass floor 1 uA
CWVD VD VSS 20f  ; estimated wire load

* BIAS
XMPB IB IB VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at 2 uA, 0.2 uA/um, gm/ID 13 at L 1u, tt table
XMPBN NB IB VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; one unit, 2 uA
XMNB NB NB VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS unit at 2 uA, 0.4 uA/um, gm/ID 15.5 at L 1u, tt table
XMPR IREF IREF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at I_REF
XMPRN NREF IREF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; I_REF into the reference diode
XMNREF NREF NREF VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1.5 uA/um at L 2u, VGS 0.84 V, 0.25 V above the mesh NMOS, tt table
XMPQ VBPC VBPC VIN VIN sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 uA/um at L 2u, VSG 1.02 V, 0.35 V above the cascodes, tt table
XMNQ VBPC NB VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; one NMOS unit, 2 uA

* INPUT STAGE
XMTP TP IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; two units, 4 uA
XMIP1 XR VD TP TP sg13_hv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  ; 2 uA at 0.017 uA/um, gm/ID 24.7 of 25.8 at L 0.45u, tt table
XMIP2 XL FBI TP TP sg13_hv_pmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  ; matched to XMIP1
XMTN TN NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; two units, 4 uA
XMIN1 YR VD TN VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 2 uA at 0.05 uA/um, gm/ID 26.8 of 28.1 at L 0.45u, tt table
XMIN2 YL FBI TN VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; matched to XMIN1
VPFB FBI VG 0  ; follower loop break for buffer_loop, VG is the driven side

* SUMMING CIRCUIT
XMSL YL IB VIN VIN sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; four units, 8 uA
XMSR YR IB VIN VIN sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; four units, 8 uA
XMCPL MIRA VBPC YL VIN sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; twice a mesh cascode, matches the right branch
XMCNL MIRA NREF XL VSS sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; twice a mesh NMOS
XMML XL MIRA VSS VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 4 to 8 uA, 0.25 to 0.5 uA/um at L 1u, tt table
XMMR XR MIRA VSS VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; matched to XMML

* FOLDED MESH
XMCPA GP VBPC YR VIN sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 3 uA at 0.075 uA/um, gm/ID 17.5 at L 1u, tt table
XMCPB GN VBPC YR VIN sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; matched to XMCPA
XMCNA GP NREF XR VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 3 uA at 0.075 uA/um, gm/ID 24 at L 1u, tt table
XMCNB GN NSELG XR VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; class-AB amplifier, matched to XMCNA
VPAB NSELG NSEL 0  ; class-AB loop break for classab_loop, NSEL is the driven side

* MINIMUM SELECTOR
XMSEN2 SENSE GN VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; output NMOS over k = 4
XMSEL2 SENSE SENSE VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same VSG as XMSEN1 at quiescence
XMSEL1 SELM SENSE VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; mostly in triode, doubles the length of XMSEN1
XMSEN1 NSEL GP SELM VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; output PMOS over k = 4
XMSELD NSEL NSEL VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matched to XMNREF, regulated to I_REF

* OUTPUT PAIR
XMOP VG GP VIN VIN sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 24 uA at 0.3 uA/um, gm/ID 15 at L 0.45u, tt table
XMON VG GN VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; 24 uA at 0.75 uA/um, gm/ID 18 at L 0.45u, tt table
XCMP VG GP cap_cmim w=25.5u l=25.5u  ; 0.98 pF Miller, GBW about 4 MHz per input pair, buffer_loop above 60 deg
XCMN VG GN cap_cmim w=25.5u l=25.5u  ; 0.98 pF Miller
CWVG VG VSS 50f  ; estimated wire load to the pass array

* FAST PATH
XMPF IBF IBF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at 2 uA
XMPFN NF IBF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; one unit, 2 uA
XMNF NF NF VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS unit at 2 uA
XMFS SF NF VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; common-gate bias, 2 uA
XMFCG YL NREF SF VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; same density as the mesh NMOS, source near 0.2 V
XMFD YR NF VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; takes the same 2 uA from the right branch
XCF FAST SF cap_cmim w=9u l=9u  ; 0.12 pF, keeps the fast loop about 6 dB under unity at 10 mA
CWFS FAST VSS 20f  ; estimated wire load from VOUT

.ends ramrail_buffer
