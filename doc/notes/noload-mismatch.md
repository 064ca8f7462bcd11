# Mismatch samples lose the rail at no load in fast mode

## What failed
The no-load bench starts the regulator at no load, holds it there for 45 us after enable and then ramps the load to 1 mA; each level must be settled within 1 mV and the two within 8 mV of each other. With the OTA and the buffer extracted, six mismatch samples at tt, slow and fast in fast mode (signoff sim of the bench, before the fix), 7 of the 18 runs gave no figure: samples 3 and 5 held VOUT at 0.49 to 0.63 V at no load (fast sample 3 0.489 V, fast sample 5 0.515 V, tt sample 3 0.599 V), sample 4 held it at 1.73 to 1.94 V with the gate pulled towards ground, and slow sample 3 sat at 1.258 V. The other 11 runs, and all 18 in low-power mode, regulated within 1.2 mV of their level at 1 mA.

## Cause
At no load the input tails run at their floor, 0.12 to 0.22 uA a pair over the corners, and the two pairs can steer at most twice that into the summing circuit. The summing circuit's offset there is mostly the summing mirror's: XMML and XMMR (100/0.45 um) run in weak inversion, and in samples 3 and 4 their currents differed by 9 to 11%. In fast mode the mirror carried 3.7 to 6.4 uA at no load in the runs that held, the top sources' 2.9 to 5.3 uA (two IB units at 2 uA) and about 8.5 copy currents (XMSPL, the light-load branch, less what XMSNL takes back), so the offset needed up to 2.1 times the tail against the pairs' 2. These ratios were read at the end of the no-load window from the device currents of each run. In low-power mode, where IB and the top sources carried a quarter, samples 3 and 4 needed 1.04 to 1.66 times the tail and held.

## Attempts
1. Top sources at a quarter of XMPF, 0.5 uA in both modes. The no-load bench's 36 runs held (at most 1.60 times the tail, tt sample 4 in fast mode), but in low-power mode at the slow corner the start at no load with 100 pF overshot by 234 mV and settled only after 33 us: after the start-up pull lets go, the gate slews at the mesh legs' current over C_M, and low-power mode's weaker output stage needs more of it. The class-AB bench also found no operating point at the slow corner in either mode.
2. Top sources at half of XMPF, 1 uA in both modes. The low-power start settled in 8.8 us again, but in fast mode sample 4 lost the rail at tt and did not settle at no load at the fast corner, and the class-AB bench found no operating point at the slow corner.
3. Kept: IB_BUF inverted by the mode, 0.25 uA in fast mode and 0.5 uA in low-power mode (cells/ramrail_bias.sp), so the top sources, two IB units, carry 0.5 and 1 uA and the buffer and its layout are unchanged. Fast mode's summing mirror carries 1.0 to 1.8 uA at no load over the corners.

## Fix
With the third attempt the no-load bench's 36 runs hold VOUT within 2.2 mV of their level at 1 mA (signoff sim of the bench, OTA and buffer extracted). From the device currents at the end of the no-load window, fast mode needs at most 1.23 times the tail (fast sample 3) and low-power mode, unchanged, at most 1.67 (fast sample 3), against the pairs' 2. At the slow corner the class-AB bench reads classab_bias 1.12 and 1.21 and classab_minimum 0.45 and 0.51, the start-up bench settles within 9.6 us, and the stability bench finds its regulating state once it runs 60 us (note "Operating point of the closed loops"). The loop-design script computes the C_f input's pole at no load from its bias, 36 ns in fast mode and 26 ns in low-power mode at tt, where the former 3.7 uA gave 10.7 ns; it costs 0.7 to 1.2 deg of the predicted margin at no load with 150 pF (sizing/tables/loop_design.md).

## Status
Met in the no-load bench's rows in both modes. Low-power mode's worst sample still uses more than four fifths of the pairs' range at no load, and fast mode's three fifths, since the copy's share of the mirror's current, about 1 uA there, stays; the project row summing_offset_ratio, a quarter of the tail, is not met and stays in signoff/pending.
