.subckt ramrail_pass VIN VSS VG VOUT SA

* PASS ARRAY
* Ten 10-finger devices of 10 um fingers. The sense copy is two more fingers of
* the same device with its drain on SA, so it shares the gate and the corner.
XM0 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; 1000 um in all, 12.6 uA/um at VSG 1.3 V L 0.45u, slow table
XM1 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM2 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM3 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM4 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM5 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM6 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM7 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM8 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit
XM9 VOUT VG VIN VIN sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; same unit

* SENSE COPY
XMSC SA VG VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 as=4.4p ad=3.8p ps=24.88u pd=20.76u  ; two fingers, 1:50, 200 uA at 10 mA into the buffer's sense diode

* OUTPUT CAPACITOR
XC0 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF at 1.5 fF/um2
XC1 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC2 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC3 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC4 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC5 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC6 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC7 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC8 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF
XC9 VOUT VSS cap_cmim w=57.7u l=57.7u  ; 5.0 pF

* WIRE LOADS
CWG VG VSS 100f   ; estimated wire load, gate bus across the array
CWO VOUT VSS 100f ; estimated wire load, output bus

.ends ramrail_pass
