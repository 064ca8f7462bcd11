.subckt ramrail_buffer VIN VSS INP INN VOUT VG SA IB IREF IBF EN_H ABS ABG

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
XMOFFPA PA EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; adaptive sources off
XMOFFPH PH EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light-load branch off
XMOFFTD TD EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; input tails off
XMOFFNB NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS bias off
XMOFFNF NF ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS bias off
XMOFFNR NREF ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mesh reference off
XMOFFNS ABS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mesh control off
XMOFFMA MIRA ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; summing mirror off
XMOFFSA SA ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sense diode off
XMOFFTN TN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NMOS tail off

* BIAS
XMPB IB IB VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at 2 uA, 0.2 uA/um, gm/ID 13 at L 1u, tt table
XMPBN NB IB VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; one unit, 2 uA
XMNB NB NB VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS unit at 2 uA, 0.4 uA/um at L 1u, tt table
XMPR IREF IREF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at I_REF
XMPRN NREF IREF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; I_REF into the reference diode
XMNREF NREF NREF VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.5 to 3.3 uA/um from no load to 10 mA, long so that XL and XR keep 0.15 V at no load, tt table
XMPF IBF IBF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; unit at 2 uA in both modes
XMPFN NF IBF VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; one unit
XMNF NF NF VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS unit at 2 uA

* CASCODE BIAS
* The PMOS cascodes carry the adaptive current, so their gate follows it: the diode
* runs at four times their density and keeps about 0.2 V across the top sources.
XMPQ VBPC VBPC VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.5 to 10 uA/um, tt table
XMNQ VBPC NB VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; one NMOS unit, 2 uA
XMSNQ VBPC SA VSS VSS sg13_hv_nmos w=15u l=1u ng=2 as=5.1p ad=5.1p ps=31.36u pd=31.36u  ; 0.15 of the sense diode, 30 uA at 10 mA

* SENSE CHAIN
* SA takes the current of the pass array's sense copy. One mirror chain adds it to
* both top sources, and sinks at XL and XR take half of it back one stage earlier.
* Any lag between a top and a bottom addition is a net current on the gate's
* integrator, which closes a loop of its own through the copy; added equally to both
* branches it cancels to first order behind the summing mirror.
XMSND SA SA VSS VSS sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u  ; 2 uA/um at 10 mA, VGS 0.85 V, tt table
XMSNP PA SA VSS VSS sg13_hv_nmos w=100u l=1u ng=10 as=34p ad=34p ps=206.8u pd=206.8u  ; 1:1 into the PMOS diode
XMSPD PA PA VIN VIN sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 2 uA/um at 10 mA, 200 um2 for matching
XMSPL YL PA VIN VIN sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 1:1, adaptive top source, left
XMSPR YR PA VIN VIN sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 1:1, adaptive top source, right
XMSNL XL SA VSS VSS sg13_hv_nmos w=50u l=1u ng=5 as=17p ad=17p ps=103.4u pd=103.4u  ; 1:2 of the top source at depth one, so half of the linear addition reaches the mirror
XMSNR XR SA VSS VSS sg13_hv_nmos w=50u l=1u ng=5 as=17p ad=17p ps=103.4u pd=103.4u  ; matched to XMSNL
XMSPX NREF PA VIN VIN sg13_hv_pmos w=8.3u l=1u as=2.822p ad=2.822p ps=17.28u pd=17.28u  ; 1:12, 17 uA into the mesh reference at 10 mA; 1:8 left 38 deg in low-power mode at 1 mA with 100 pF, 1:16 left 37 deg at 10 mA with no SRAM at the fast corner

* LIGHT-LOAD BRANCH
* A second branch of the copy at four times the ratio, clamped at 16 uA by XMHK, gives
* the summing mirror its range from 0.1 mA up. It is flat above 0.2 mA, so it adds no
* gain to the copy's own loop there. Fed into the mesh reference as well, it set up a
* resonance near 25 MHz at 0.1 mA (doc/notes, "Sense copy loop"), so it stays out of it.
XMHD PH PH VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; branch diode, 1.6 uA/um at the clamp
XMHC PH SA HQ VSS sg13_hv_nmos w=400u l=1u ng=40 as=136p ad=136p ps=827.2u pd=827.2u  ; 4:1 with the sense diode, 8 uA at 0.1 mA
XMHK HQ NF VSS VSS sg13_hv_nmos w=40u l=1u ng=8 as=9.2p ad=7.6p ps=49.84u pd=41.52u  ; clamp, eight NMOS units, 16 uA in both modes
XMHL YL PH VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; 1:2, 32 uA into the left top node at the clamp, the mirror's range for C_f from 0.1 mA up
XMHR YR PH VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; 1:2, right top node

* INPUT TAILS
* Four tenths of the copy's current, clamped by XMTK at 2 uA (0.25 mA of load), a tenth
* unclamped and a floor of 5% of the clamp. The unclamped part lets the pairs steer more
* than the copy's chain can leave on the integrating node at any gate voltage.
XMTD TD TD VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; tail diode, 0.15 to 22 uA
XMTC TD SA TQ VSS sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  ; 2:5 with the sense diode, half the copy's current with XMTX, so K_I at no load stays near 5% of its clamp
XMTK TQ NF VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; clamp, one NMOS unit, 2 uA in both modes
XMTX TD SA VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 1:10 with the sense diode, 20 uA at 10 mA
XMTF TD NF VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; floor, 0.1 uA, 5% of the clamp
XMTP1 TP TD VIN VIN sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; PMOS pair tail, half at each source
XMTP2 TPB TD VIN VIN sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; matched to XMTP1
XMTPN TN TD VIN VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; turns the tail current round for the NMOS pair
XMTND TN TN VSS VSS sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; NMOS tail diode
XMTN1 TNS TN VSS VSS sg13_hv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=6.68u pd=6.68u  ; NMOS pair tail, half at each source
XMTN2 TNSB TN VSS VSS sg13_hv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=6.68u pd=6.68u  ; matched to XMTN1

* DEGENERATION
* The tails follow the copy, so each pair's sources are joined by a resistor that holds
* g_f near 2/R once the tail passes its clamp. The resistors are MOS devices in triode,
* off while the buffer is disabled, and carry no DC current.
XMRP TP ENB TPB TP sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 26 kohm at VSG 1.5 V, tt, 24 to 29 kohm over the corners
XMRN TNS EN_H TNSB VSS sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 30 kohm at VGS 1.75 V, tt, 30 to 34 kohm over the corners

* INPUT PAIRS
* g_f compares FB (INP) with VA (INN). FB is the higher input, since a higher
* VG turns the pass device down.
XMIP1 XR INP TP TP sg13_hv_pmos w=20u l=1u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; 1 uA at 0.05 uA/um, weak inversion, tt table
XMIP2 XL INN TPB TP sg13_hv_pmos w=20u l=1u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; matched to XMIP1
XMIN1 YR INP TNS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 1 uA at 0.1 uA/um, weak inversion, tt table
XMIN2 YL INN TNSB VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; matched to XMIN1

* START-UP PULL
* While VOUT is below an NMOS threshold, 2 uA enter XR and pull VG down, so the regulator
* starts wherever the summing circuit's offset exceeds the tails' floor. Once the gate is
* down the copy's current raises the tails, and the pairs hold the gate from there.
XMSUE SUE ENB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; enable
XMSUI SUI IBF SUE VIN sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 1:1 with XMPF, 2 uA in both modes
XMSUS SUI SUD XR VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch into XR, gate below its source in regulation
XMSDP SUD IBF SUE VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; detector load, 1:10 with XMPF, 0.2 uA in regulation
XMSDN SUD VOUT VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; takes SUD low once VOUT passes about one NMOS threshold

* SUMMING CIRCUIT
* The left cascodes are the common-gate input of C_f. A fall of VOUT pulls XL
* down, XMCNL takes more from MIRA, the mirror sinks less at XR and VG falls.
XMSL YL IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; two units, 4 uA
XMSR YR IB VIN VIN sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  ; two units, 4 uA
XMCPL MIRA VBPC YL VIN sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; twice a mesh cascode, matches the right branch
XMCNL MIRA NREF XL VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; twice a mesh NMOS, 2.5 mS at 10 mA
XMML XL MIRA VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 2 uA/um at 10 mA, VDSAT 0.15 V, tt table
XMMR XR MIRA VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; matched to XMML
* The MIM capacitors name their top plate first, as drawn, so that the bottom plate with its
* larger capacitance to the substrate sits on the stiff nodes VOUT and VG.
XCF XL VOUT cap_cmim w=27u l=27u  ; C_f, 1.1 pF, K_P = C_f/C_M = 1.4

* FOLDED MESH
XMCPA GP VBPC YR VIN sg13_hv_pmos w=40u l=0.45u ng=4 as=9.2p ad=7.6p ps=49.84u pd=41.52u  ; 2.5 uA/um at 10 mA, tt table
XMCPB GN VBPC YR VIN sg13_hv_pmos w=40u l=0.45u ng=4 as=9.2p ad=7.6p ps=49.84u pd=41.52u  ; matched to XMCPA
XMCNA GP NREF XR VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=9.2p ad=7.6p ps=49.84u pd=41.52u  ; 2.5 uA/um at 10 mA, XR near 0.2 V, tt table
XMCNB GN ABG XR VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=9.2p ad=7.6p ps=49.84u pd=41.52u  ; class-AB amplifier, matched to XMCNA

* MINIMUM SELECTOR
XMSEN2 SENSE GN VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; output NMOS over k = 4
XMSEL2 SENSE SENSE VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; same VSG as XMSEN1 at quiescence
XMSEL1 SELM SENSE VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; mostly in triode, doubles the length of XMSEN1
XMSEN1 ABS GP SELM VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; output PMOS over k = 4
XMSELD ABS ABS VSS VSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matched to XMNREF, regulated to its current

* OUTPUT PAIR
XMOP VG GP VIN VIN sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 24 to 160 uA from no load to 10 mA, 0.3 to 2 uA/um, tt table
XMON VG GN VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; 24 to 160 uA, 0.75 to 5 uA/um, tt table
XCMP GP VG cap_cmim w=16.3u l=16.3u  ; 0.4 pF Miller
XCMN GN VG cap_cmim w=16.3u l=16.3u  ; 0.4 pF Miller, C_M = 0.8 pF in all, K_I = 3.7e7/s with both tails at the clamp

.ends ramrail_buffer
