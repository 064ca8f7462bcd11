# Buffer layout: channel shorts, dummy slots and same-net vias

The class-AB buffer is drawn by layout/ramrail_buffer.py in seven rows, 90 x 140 um (12,514 um²). The script takes each device's size and nets from the schematic and the floorplan from its own row table. The sense copy's NMOS mirror, the summing mirror, XMSNL/XMSNR and the PMOS copy mirror (L R D D R L, five times) are interleaved with dummies at the ends, as are the mesh pairs, XMSL/XMSR, XMHL/XMHR and both input pairs. The PMOS pair has its own well on TP. XMOP and XMON face one wiring channel, and the Miller capacitors sit over that channel between them, so GP, GN and VG stay within it. C_f lies over the two mirror rows with its top plate brought down to the XL wire beside the summing mirror.

The three MIM capacitors have their terminals in the schematic in the order the layout draws them, top plate first: XCF XL VOUT, XCMP GP VG and XCMN GN VG. The bottom plate, with its larger capacitance to the substrate, is on the stiff nodes VOUT and VG.

## What failed, and the fixes
- Drops from the rows above and below a channel shorted on Metal3 where they shared a column (EN_H with SENSE, ENB with ABS, PA with YL, GN with EN_H). Each channel's wires are now ordered so that a net reached from below lies below a net reached from above at the same column.
- A dummy's gate bar left 0.11 um slots beside its own extended stripes, 39 M1.b errors. The dummy's Metal1 is now one block on its source side.
- Vias of one net 0.2 to 0.5 um apart failed M2.b, M3.b, V2.a and V2.b. The channel wires are now as wide as the via pads (0.38 um), drops closer than 0.6 um share one via with a Metal3 bridge, and the Metal4 verticals keep clear of Metal3.
- Neighbouring units of unequal height left thick-oxide gaps under 0.86 um (TGO.e). One ThickGateOx box now covers each row.
- A gate on VIN or VSS gets a drop to a channel track like any other net, but the supplies reach the rows only through their tie strips, so the pairs' source resistors, first drawn with their gates on the rails, came out with floating gates. They take their gates from EN_H and ENB, which are routed and sit at the same rails while the buffer is enabled.
- The GDS depended on the layout scripts alone, so after a change of the schematic `make` kept the old drawing, and the extraction then compared it with the new schematic. The GDS now depends on the block's schematic as well.

## Extracted wiring
The extraction gives 1,018 fF of wiring capacitance in all. The largest are SA with 202 fF and PA with 139 fF, mostly to the supplies and growing with the gate width on the net at about 0.17 fF/um, then XL 81 fF, XR 78 fF, VG 52 fF, GP 50 fF and GN 43 fF. The schematic's estimates had been 50 fF on SA, 20 fF on XL and 50 fF on VG. On the buffer's own loop (`signoff sim signoff/ramrail_buffer.toml buffer_loop`, each corner) the worst phase margin reads 54.3, 55.3 and 54.6 deg in fast mode at tt, slow and fast, against 52.3, 53.7 and 52.1 deg on the schematic without its wire loads. Low-power mode reads 60.4 to 65.8 deg against 57.4 to 62.4 deg.
