.subckt ramrail_ota VIN VSS INP INN OUT IB EN_H

* BIAS
XMB IB IB VIN VIN sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA from ramrail_bias, VSG near 0.9 V
XMBOFF IB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; every mirror off while disabled
XMT TAIL IB VIN VIN sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one eighth of XMB, 125 nA, VDSAT about 0.2 V

* INPUT PAIR
* The wells sit on TAIL. With them on VIN the body effect left the tail only 0.1 V
* of saturation at 1.75 V, slow and 0 C.
XM1 DN INP TAIL TAIL sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; weak inversion at 62 nA, 100 um2 for 0.6 mV of offset
XM2 OUT INN TAIL TAIL sg13_hv_pmos w=20u l=5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; FB side, inverting

* MIRROR
XM3 DN DN VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1, DN within 0.15 V of VA, 40 um2 for 1.4 mV of offset
XM4 OUT DN VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as XM3

* OUTPUT CAPACITANCE
* C_A is drawn as two equal halves in parallel, since one MIM may not exceed 5625 um2 (MIM.g).
XCA1 OUT VSS cap_cmim w=77u l=38.5u  ; C_A 8.9 pF with XCA2, crossover near 25 kHz at tt with the buffer's 0.5 pF
XCA2 OUT VSS cap_cmim w=77u l=38.5u  ; other half of C_A
XMOFF OUT ENB VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; VA at ground while disabled, long against leakage at 100 C

* HOLD SWITCH
XSW OUT HOLD INP VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 20 kohm, 0.2 us into C_A, under 0.2 mV of kick on C_A

* ARRIVAL
* XRN copies the current of XM1, which the pair gives it only once FB is within about
* 65 mV of INP and TAIL and DN have settled. It beats the 17 nA of XRP then, RDY
* falls and XTF charges TC at once. Waiting for DN keeps an unsettled OTA from
* winding VA up at the release. The window is wide enough for the class-AB buffer's
* offset, which holds FB 25 to 70 mV below VREF while VA is held, so the slow loop
* starts once VOUT has arrived and the OTA has settled, and not at the timeout.
XRN RDY DN VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as XM3
XRP RPS IB VIN VIN sg13_hv_pmos w=0.5u l=36u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 17 nA, 0.14 of the tail, so FB counts as arrived within about 65 mV of INP
XRS RDY TMO RPS VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off once released
XROFF RDY EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; RDY starts high
XTF TC RDY VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TC to VIN within a few ns

* TIMEOUT
* TC only ever rises while enabled, so it also keeps the released state until EN_H falls.
XTI TC IB VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 62 nA
XCT TC VSS cap_cmim w=25u l=25u  ; 0.94 pF, timeout 5 to 13 us after enable over the corners
XTOFF TC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cleared while disabled
XTN TMOB TC VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; threshold near 0.5 V against XTP
XTP TPS IB VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 62 nA load
XTS TMOB TMO TPS VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off once released, which also snaps TMOB
XTPOFF TMOB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; TMOB starts high
XTOP TMO TMOB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XTON TMO TMOB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter

* START-UP BOOST
* A second tail of the same size joins XMT from enable until C_B has charged, 5 to 13 us
* after the release, so gm_OTA is twice its running value while VA is held and while
* the slow loop removes the buffer's offset from its held value. It speeds the mirror
* node DN, which the arrival check waits for, and halves the slow loop's time constant
* for that time; the running loop, with its margins, is that of XMT alone.
XBT TB IB VIN VIN sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as XMT, 125 nA
XBS TAIL BG TB VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; joins it to the tail while BG is low
XBI BI IB VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 62 nA into C_B, as XTI into C_T
XBH BC HOLD BI VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; C_B charges only once VA is released
XCB VIN BC VIN VIN sg13_hv_pmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u  ; C_B, about 0.97 pF of gate in inversion while BC is below VIN - 0.7 V, as C_T
XBR BC HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; C_B cleared while VA is held
XBN BNB BC VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; threshold near 0.5 V against XBP, as XTN
XBP BNB IB VIN VIN sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 62 nA load
XBGP BG BNB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XBGN BG BNB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter

* HOLD LOGIC
XLEP ENB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XLEN ENB EN_H VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XLAP1 HOLDB EN_H VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum NAND
XLAP2 HOLDB TMOB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum NAND
XLAN1 HOLDB EN_H NA VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair
XLAN2 NA TMOB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair
XLHP HOLD HOLDB VIN VIN sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XLHN HOLD HOLDB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter

.ends ramrail_ota
