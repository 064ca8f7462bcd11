.subckt ramrail_levelshift VIN VDDD VSS IN OUT_H OUT_L

* INPUT INVERTER ON VDDD
XMPI INB IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5 uA/um at VSG 1.08 V, slow table, so 10 uA into a 5 fF gate
XMNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 uA/um at VGS 1.08 V, slow table

* CROSS-COUPLED LATCH
* The pull-downs see only VDDD on their gates, so they are made about five times
* stronger than the long PMOS loads to win at 1.08 V and 0 C.
XMNA NA IN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 uA at VGS 1.08 V, slow table
XMNB NB INB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMNA
XMPA NA NB VIN VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 8 uA at VSG 1.75 V, weak against XMNA
XMPB NB NA VIN VIN sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as XMPA

* OUTPUT BUFFERS
* A small first stage keeps the latch nodes light, so they flip fast.
XMPA1 XA NA VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for about equal edges
XMNA1 XA NA VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 4 fF on the latch node
XMPB1 XB NB VIN VIN sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMPA1
XMNB1 XB NB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as XMNA1
XMPA2 OUT_L XA VIN VIN sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 250 uA at VSG 1.75 V, slow table, 100 fF in under 1 ns
XMNA2 OUT_L XA VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 480 uA at VGS 1.75 V, slow table
XMPB2 OUT_H XB VIN VIN sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as XMPA2
XMNB2 OUT_H XB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as XMNA2

* WIRE LOADS
CWH OUT_H VSS 50f  ; estimated wire load, gate row across the tree
CWL OUT_L VSS 50f  ; estimated wire load, gate row across the tree
CWNA NA VSS 2f  ; estimated wire load, latch node
CWNB NB VSS 2f  ; estimated wire load, latch node
CWXA XA VSS 2f  ; estimated wire load
CWXB XB VSS 2f  ; estimated wire load
CWIB INB VSS 2f  ; estimated wire load

.ends ramrail_levelshift
