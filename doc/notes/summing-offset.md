# Summing circuit offset against the input tails

## What failed
At no load the summing circuit's offset current must stay within a quarter of the input tails' floor, and at 10 mA the net current on the integrating node within a quarter of the clamped tail. The summing bench at tt (eight mismatch samples, VA held at 0.6 V) reads offset ratios of 0.14 to 1.96 at no load and net ratios of 0.12 to 1.94 at 10 mA over the seven samples that give an operating point. In one of them the gate latches low (VG 0.11 V, VOUT 1.80 V) at every load.

## Cause
At no load the summing mirror (XMML, XMMR, 100/0.45 um) carries a few microamperes in weak inversion, where its 45 um2 give an offset of a few percent, 0.1 to 0.25 uA against a floor of 0.1 uA. At 10 mA the sense copy's chain adds about 200 uA to each top node and takes half of it back at the bottom, so a mismatch of 1% between the two paths is 2 uA, the whole clamped tail. The pairs can steer no more than their tail, so where the net current exceeds it the loop loses the rail (sample 4 held VOUT at 0.87 V at 10 mA in the summing bench).

## Attempts
1. The top sources cut from 4 to 1 uA: offset ratios 0.007 to 1.96 (1.69 without the latched sample), net ratios 0.15 to 1.93 (eight samples at tt).
2. A PMOS cascode between the copy and the sense diode (note "Slow-corner mismatch sample 5 does not start"): offset ratios 0.17 to 1.95, net ratios 1.05 to 1.93, and the latch moved to another sample.
3. The larger pull of that note does not act in regulation and leaves both ratios as they are.

## Status
At 10 mA the tails now follow the copy without a clamp (note "A load step latches the pass gate at ground"), so the net current there is 0.02 to 0.23 of the tail in the tt samples that reach 10 mA, and no sample loses the rail at full load or holds the gate at ground. The offset at no load against the floor, and at light load against the tails, is not changed: half of the summing bench's six samples at tt find no operating point at no load. Meeting a quarter there needs about sixteen times the area in the mirror, the top sources and the light-load branch, or smaller currents in them at light load. The project rows summing_offset_ratio and summing_net_ratio stay in signoff/pending, the second because its bench stops at no load in those samples.
