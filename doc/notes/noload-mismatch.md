# Mismatch samples lose the rail at no load in fast mode

## What failed
The no-load bench starts the regulator at no load, holds it there for 45 us after enable and then ramps the load to 1 mA; each level must be settled within 1 mV, the level at 1 mA must lie within 1.17 to 1.23 V, and the two must lie within 8 mV of each other. With the OTA and the buffer extracted, six mismatch samples at tt, slow and fast in fast mode (signoff sim of the bench on the present cells), 7 of the 18 runs give no figure: samples 3 and 5 hold VOUT at 0.49 to 0.63 V at no load (fast sample 3 0.489 V, fast sample 5 0.515 V, tt sample 3 0.599 V), sample 4 holds it at 1.73 to 1.94 V with the gate pulled towards ground, and slow sample 3 sits at 1.258 V. The other 11 runs read 0.016 to 1.22 mV. In low-power mode all 18 runs hold, within 1.13 mV.

## Cause
At no load the input tails run at their floor, 0.12 to 0.22 uA a pair over the corners, and the two pairs can steer at most twice that into the summing circuit. The summing circuit's offset there is mostly the summing mirror's: XMML and XMMR (100/0.45 um) run in weak inversion, and in samples 3 and 4 their currents differ by 9 to 11%. In fast mode the mirror carries 3.7 to 6.4 uA at no load in the runs that hold, the top sources' 2.9 to 5.3 uA (two IB units at 2 uA) and about 8.5 copy currents (XMSPL and the light-load branch, less what XMSNL takes back), so the offset needs up to 2.1 times the tail against the pairs' 2. These ratios were read at the end of the no-load window from the device currents of each run. In low-power mode, where IB and the top sources carry a quarter, samples 3 and 4 need 1.04 to 1.66 times the tail and hold.

## Attempts
Each was drawn or changed in the cells, extracted where the buffer changed, and run in signoff sim with the OTA and the buffer extracted.
1. Top sources at a quarter of XMPF, 0.5 uA in both modes. The no-load bench's 36 runs held, needing at most 1.60 times the tail (tt sample 4, fast mode). But in low-power mode at the slow corner the start at no load with 100 pF overshot by 234 mV and settled after 33 us against 20 us: after the start-up pull lets go the gate slews at the mesh legs' current over C_M, and low-power mode's weaker output stage needs more of it (the former 1 uA settles in 9.0 us). The class-AB bench found no operating point at the slow corner in either mode, and the stability bench's 40 us transient at the slow corner, no load and 100 pF, ended with VOUT at 1.243 V.
2. Top sources at half of XMPF, 1 uA in both modes. The low-power start settled in 8.8 us, but in fast mode sample 4 lost the rail at 1 mA at tt and did not settle at no load at the fast corner, low-power fast sample 5 stopped with "timestep too small", and the class-AB bench found no operating point at the slow corner.
3. IB_BUF inverted by the mode in the bias cell, 0.25 uA in fast mode and 0.5 uA in low-power mode, so the top sources carry 0.5 and 1 uA with the buffer unchanged. All 36 runs held (within 2.2 mV; fast mode needs at most 1.23 times the tail), and at the slow corner the class-AB bench (classab_bias 1.12 and 1.21) and the starts at no load with and without 100 pF (within 9.6 us) held. But the cascode bias, a copy of IB, fell with it, and in the clean-clone CI run of that commit, stopped after its droop bench, the droop read 1163 to 1179 mV at the three corners, the rail collapsing at the step.
4. As 3, with the cascode bias XMPBN taken from IB_FAST, 2 uA in both modes. The droop at tt read 648 mV against 467 mV on the present cells, since the summing mirror's bias at 0.1 mA falls with the top sources, and the class-AB bench found no operating point at the slow corner in either mode.

Not kept: the cells are as before. The loop-design script now computes the C_f input's pole at no load from its bias, 10 ns in fast mode and 26 ns in low-power mode at tt, and put 0.5 uA of top source at 36 ns and 0.7 to 1.2 deg less predicted margin at no load with 150 pF.

## Status
Open. The offset at no load scales with the summing mirror's current there, and the top sources that set it also set the mirror's range for the droop at 0.1 mA and the gate's slew at start-up in low-power mode. A fix needs the mirror's current at no load cut without cutting it at 0.1 mA (top sources that fall away towards no load, as the light-load branch does), or a mirror that matches better without more capacitance on MIRA. The row noload_shift stays in signoff/pending with the figures above, and summing_offset_ratio with it.
