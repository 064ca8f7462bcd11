# OTA layout: capacitor size, latch-up reach and the later release

The OTA is drawn by layout/ramrail_ota.py in seven rows: NMOS logic, PMOS logic, the mirror XM3/XM4 with its copy XRN in two rows (A C B over B C A, two 2 um units each, VSS dummies at the ends), the input pair in two rows (ABBA over BAAB, four 5 um units each, TAIL dummies at the ends, its own well on TAIL) and the bias row. C_A lies over the rows with its VSS bottom plate as a shield, which took the block from 17,560 to 9,053 um².

## What failed, and the fixes
- C_A as one 77 x 77 um MIM failed MIM.g, since one MIM may not exceed 5,625 um². It is now two 77 x 38.5 um halves in parallel in the schematic and the layout, with the same area. The longer perimeter adds about 6 fF (0.07%).
- The wire helpers drew a wire shrunk by its own width when its ends were given in reverse order, which left the feed of C_A's top plate open and LVS reported a top plate missing from OUT. The helpers now sort the ends.
- The pair rows, 45 um long, failed LU.a until a well tie went into the middle of each row.
- Our own rule script (layout/rules.py) found LU.b in the 61 um mirror rows, where the end ties alone left the middle N+ areas more than 20 um from a tie. A substrate tie strip under every NMOS row, joined to the end ties, fixed it, and the strip needed the thick-oxide marker extended over it (TGO.a).
- Two via pads of one net 0.13 um apart on Metal3 failed M3.b until the notch was filled.

## Extraction moves the hold release
The hold releases when the 4 to 5 nA left over between XRN and XRP has discharged RDY, so every femtofarad on RDY, TAIL and DN delays it. The layout puts about 11 fF on RDY, 55 fF on TAIL and 65 fF on DN at tt, where the schematic's estimates were 2 fF, none and 5 fF. On the ota bench (`signoff sim signoff/ramrail_ota.toml ota --samples 0`, each corner) the release moved from 6.13 to 8.45 us after enable at tt, from 8.45 to 11.17 us at the slow corner and from 3.65 to 4.70 us at the fast corner, while the timeout moved from 8.86 to 9.32, 12.47 to 12.99 and 5.40 to 5.75 us. The release still comes by arrival, before the timeout, at every corner. Shorter routes and dummy gates tied at the row ends took the first drawn release at tt from 9.78 us (by timeout) to 8.45 us, and moving XSW and XMOFF beside the OUT line cut the coupling from TMO and TC onto VA, which took the kick from 0.18 to 0.01 mV.
