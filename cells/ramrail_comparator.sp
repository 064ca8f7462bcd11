.subckt ramrail_comparator VIN VSS VDDD INP INN STROBE_H OUT_D

* BIAS
XRB VIN NB VSS rppd w=0.5u l=85u b=9 m=1  ; 440 kohm, 2.5 uA with VGS 0.7 V at 1.8 V
XMB NB NB VSS VSS sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 0.5 uA/um at L 2u, nmos tt table, well clear of VDS sat on the tail
XMT1 TAIL NB VSS VSS sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; copies XMB, two copies give a 5 uA tail
XMT2 TAIL NB VSS VSS sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; second copy of XMB

* PREAMPLIFIER
* The load drop tracks I_B R_L, so the ratio of two rppd resistors sets the gain at every corner.
XM1 PAN INP TAIL VSS sg13_hv_nmos w=100u l=1u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u  ; gm/ID 24 at L 1u, nmos tt table, 100 um2 for 0.7 mV sigma
XM2 PAP INN TAIL VSS sg13_hv_nmos w=100u l=1u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u  ; matches XM1
XRL1 VIN PAN VSS rppd w=0.5u l=34.5u b=9 m=1  ; 180 kohm, 0.45 V drop at 2.5 uA, gain near 11
XRL2 VIN PAP VSS rppd w=0.5u l=34.5u b=9 m=1  ; matches XRL1
CWPN PAN VSS 10f  ; estimated wire load
CWPP PAP VSS 10f  ; estimated wire load

* STRONGARM LATCH
XMCK LT STROBE_H VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; strobe switch, about 1 mA at VGS 1.75 V, slow table
XM3 DP PAP LT VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 8 um2, its offset divided by the preamplifier gain
XM4 DN PAN LT VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matches XM3
XM5 LN LP DP VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cross-coupled, minimum length for regeneration
XM6 LP LN DN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XM5
XM7 LN LP VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cross-coupled, twice XM5 for the PMOS current density
XM8 LP LN VIN VIN sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matches XM7
XM9 LN STROBE_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; reset, precharges within 10 ns
XM10 LP STROBE_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XM9
XM11 DP STROBE_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; reset of the inner node, so no charge is left from the last decision
XM12 DN STROBE_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XM11

* LATCH BUFFERS
* Equal inverters give the StrongARM outputs a load that does not depend on the held state, which would otherwise leave hysteresis.
XMIA1 S LN VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 3 fF on the latch node
XMIA2 S LN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
XMIB1 R LP VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMIA1
XMIB2 R LP VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMIA2

* SR LATCH
* S rises when INP is above INN and sets Q. Both inputs are low during reset, so Q holds.
XMSA1 QA R VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two PMOS in series, twice the NMOS width
XMSA2 Q QB QA VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; series with XMSA1
XMSA3 Q R VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
XMSA4 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
XMSB1 QBA S VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XMSA1
XMSB2 QB Q QBA VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XMSA2
XMSB3 QB S VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMSA3
XMSB4 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches XMSA4

* OUTPUT TO VDDD
* The last inverter runs on VDDD, so its VIN-level input only turns its PMOS further off.
XMO1 QN Q VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
XMO2 QN Q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
XMO3 OUT_D QN VDDD VDDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 5 uA/um at VSG 1.08 V, slow table, 20 uA into the wire
XMO4 OUT_D QN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; VGS at full VIN, so half the PMOS is plenty
CWQB QB VSS 1f  ; matches the extra load of XMO1 and XMO2 on Q
CWO OUT_D VSS 30f  ; estimated wire load to the trim logic

.ends ramrail_comparator
