.subckt ramrail_ota VIN VSS INP INN OUT MIR IB

* TAIL MIRROR
XMB IB IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA in, 0.2 uA/um at L 5u, pmos tt table
XMT TAIL IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1:1, 1 uA tail

* INPUT PAIR
* The pair is degenerated so that its transconductance (about 2.6 uS) stays low
* for the slow-loop crossover while the tail is large enough for the aids.
XM1 MIR INP S1 VIN sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 0.025 uA/um, gm/ID 24 at L 2u, tt table; 40 um2 for drift
XM2 DN2 INN S2 VIN sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; FB side
XR1 TAIL S1 VIN rhigh w=1u l=240u b=0 m=1   ; 330 kohm, 165 mV at 0.5 uA, against 1/gm of 80 kohm
XR2 TAIL S2 VIN rhigh w=1u l=240u b=0 m=1   ; matches XR1

* CURRENT-DIVIDED OUTPUT
* Both branch currents reach OUT through 50:1 mirrors, so the transconductance
* at OUT is about 50 nS. This keeps the VA capacitor under 10 pF for the same
* integrator as a 200 pF capacitor on the undivided pair.
XM3 MIR MIR VSS VSS sg13_hv_nmos w=25u l=10u as=8.5p ad=8.5p ps=50.68u pd=50.68u   ; 0.02 uA/um, weak inversion, tt table
XM4 OUT MIR VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/50 of XM3, 10 nA sink, 20 um2 for matching
XM5 DN2 DN2 VSS VSS sg13_hv_nmos w=25u l=10u as=8.5p ad=8.5p ps=50.68u pd=50.68u   ; matches XM3
XM6 PX DN2 VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; matches XM4
XM7 PX PX VIN VIN sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 nA diode, 0.005 uA/um, pmos tt table
XM8 OUT PX VIN VIN sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1:1, 10 nA source

* AID THRESHOLD CURRENT
XMPN NBA IB VIN VIN sg13_hv_pmos w=2.5u l=5u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 0.5 uA threshold current
XMNBA NBA NBA VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; threshold diode

* AID TAPER
* The aids move VA far faster than the slow loop can follow, so near regulation
* they would hold VOUT in a limit cycle. Their current therefore decays after
* enable. XCT pulls TAPG down with IB when the bias starts, and XMTU then lets
* it rise at about 12 mV/us, so the aid current falls by e in about 3.5 us and
* the limit cycle dies out some 35 us after enable. When the bias stops, IB and TAPG
* return to VIN, which rearms the taper for the next enable.
XCT TAPG IB cap_cmim w=54u l=54u   ; 4.4 pF
XMTU TAPG IB VIN VIN sg13_hv_pmos w=1u l=19u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/19 of XMB, 53 nA
XMTP NTAP TAPG VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA at the start, as XMB
XMTN NTAP NTAP VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; taper diode

* OVERSHOOT AID
* XA2 passes more than the 0.5 uA sink only when FB is about 25 mV above INP,
* then XAP lets XAL pull up to 3 uA out of OUT.
XMT2 TAIL2 IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA aid tail
XA1 VSS INN TAIL2 VIN sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; twice XA2, sets the 25 mV threshold
XA2 NAID INP TAIL2 VIN sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 0.33 uA in regulation
XMNA NAID NBA VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA against XA2
XAP OUT NAID AL VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
XAL AL NTAP VSS VSS sg13_hv_nmos w=6u l=5u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; three times XMTN, 3 uA at the start, then tapered

* START-UP AID
* The mirror image of the overshoot aid. XB2 wins only when FB is about 25 mV
* below INP, as after enable, and XBP then sources up to 3 uA into OUT.
XMT3 TAIL3 IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA aid tail
XB1 VSS INP TAIL3 VIN sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; twice XB2, sets the 25 mV threshold
XB2 NBID INN TAIL3 VIN sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 0.33 uA in regulation
XMNB NBID NBA VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA against XB2
XBN PUP NBID BL VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
XBL BL NTAP VSS VSS sg13_hv_nmos w=6u l=5u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; as XAL
XBD PUP PUP VIN VIN sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; aid mirror diode, 0.5 uA/um at 3 uA
XBP OUT PUP VIN VIN sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 1:1 into OUT

CW_OUT OUT VSS 20f   ; estimated wire load
.ends ramrail_ota
