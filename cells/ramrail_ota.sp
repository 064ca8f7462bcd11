.subckt ramrail_ota VIN VSS INP INN OUT MIR IB

* TAIL MIRROR
XMB IB IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA in, 0.2 uA/um at L 5u, pmos tt table
XMT TAIL IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1:1, 1 uA tail for 25 mV/us into the zero capacitor

* INPUT PAIR
* The pair is degenerated so that its transconductance (about 2.6 uS) stays low
* for the slow-loop crossover while the tail is large enough to slew.
XM1 MIR INP S1 VIN sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 0.025 uA/um, gm/ID 24 at L 2u, tt table; 40 um2 for drift
XM2 OUT INN S2 VIN sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; FB side, drives the output
XR1 TAIL S1 VIN rhigh w=1u l=240u b=0 m=1   ; 330 kohm, 165 mV at 0.5 uA, against 1/gm of 80 kohm
XR2 TAIL S2 VIN rhigh w=1u l=240u b=0 m=1   ; matches XR1

* MIRROR LOAD
XM3 MIR MIR VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; L 10u for output resistance, gain over 50 dB with the degenerated pair
XM4 OUT MIR VSS VSS sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches XM3

* LOAD-TRACKING ZERO
* XMZN copies the translator at twice its width, so the resistance seen at
* ZERO falls with the load current and the slow-loop crossover stays put.
XMZN ZERO OUT VSS VSS sg13_hv_nmos w=48u l=1u ng=4 as=9.12p ad=8.16p ps=61.92u pd=52.08u   ; 2x the translator, 24u/1u
XMZP ZERO ZERO VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; two pass units, same density as the pass
XCZ0 OUT ZERO cap_cmim w=81.6u l=81.6u   ; 10 pF, four make the 40 pF zero capacitor
XCZ1 OUT ZERO cap_cmim w=81.6u l=81.6u   ; 10 pF
XCZ2 OUT ZERO cap_cmim w=81.6u l=81.6u   ; 10 pF
XCZ3 OUT ZERO cap_cmim w=81.6u l=81.6u   ; 10 pF

* OVERSHOOT AID
* XA2 passes more than the 0.5 uA sink only when FB is 50 mV or more above INP,
* then XAP pulls OUT down hard. It ends the wind-up after enable and is off in regulation.
XMT2 TAIL2 IB VIN VIN sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1 uA aid tail
XA1 VSS INN TAIL2 VIN sg13_hv_pmos w=40u l=2u ng=4 as=9.12p ad=8.16p ps=61.92u pd=52.08u   ; four times XA2, sets the 50 mV threshold
XA2 NAID INP TAIL2 VIN sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 0.2 uA in regulation
XMPN NBA IB VIN VIN sg13_hv_pmos w=2.5u l=5u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 0.5 uA threshold current
XMNBA NBA NBA VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; threshold diode
XMNA NAID NBA VSS VSS sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA against XA2
XAP OUT NAID VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; tens of uA once NAID is high

CW_OUT OUT VSS 20f   ; estimated wire load
.ends ramrail_ota
