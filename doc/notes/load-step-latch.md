# A load step latches the pass gate at ground

## What failed
The release bench steps the load from 0.1 to 10 mA and back with 100 ns edges in fast mode, with 50 pF and no SRAM, and reads VOUT 20 us after the release against VOUT before the step, on six mismatch samples at each corner. With the OTA and the buffer extracted, tt sample 1 and slow sample 6 lost the gate within 1 us of the step. VG fell to 56 and 83 mV and stayed there, so VOUT sat at 1.699 V under 10 mA and at VIN (1.799 and 1.749 V) after the release. In tt sample 5 and fast sample 5 the rail went the other way and collapsed under 10 mA (38 and 410 mV), then came back 65 and 42 mV high. Slow sample 5 never started, and slow sample 1 was still settling 45 us after enable. On the schematic, whose samples draw other devices, 11 of 18 runs failed in the same ways. The summing bench had already shown the low gate, in the sample that found no operating point, but the state had been read as a budget miss and not as the loss of the rail in normal use.

## Cause
The sense copy's current is added to both top nodes of the summing circuit and taken back at the bottom through other devices, so about 1% of it is left on the integrating node (about 2 uA at 10 mA, and several times that with VG near ground). The input pairs can steer no more than their tail, and the tail was clamped at 2 uA. Once the net current beats the tail, VG runs to a rail. Towards ground the copy carries more, the net current grows with it, and the loop has a second stable state with the gate at ground. A load step drives VG down, so an ordinary clock-gating step can put the regulator into that state. Where the net current points the other way, the pairs lose the rail at full load instead.

## Fix
The tails now take a tenth of the copy's current with no clamp (XMTX), on top of the clamped part, so the pairs' range grows with the same current that sets the net current, 22 uA at 10 mA in place of 2 uA. To keep g_f from growing with the tail, each pair's sources are split onto two tail halves joined by a MOS resistor in triode (XMRP 26 kohm, XMRN 30 kohm at tt). g_f then tends to 2/R above the clamp, and in the loop-design script's weak-inversion estimate (`make loop`) it grows by 2.9 times from the clamp to 10 mA, where it would grow elevenfold without the resistors. The clamped part went from 1:2 to 2:5 of the copy, so that the tail at no load, and with it K_I there, stays as it was.

The stability bench covers no load and full load. A dev run of it with the load set to 0.1 mA, where the clamped part is still rising (fast mode, extracted OTA and buffer, signoff sim at the three corners), read 68.6 to 74.4 deg at the gate probe with 0 and 100 pF of SRAM.

The mismatch draws move with every change of the netlist, and in the first draw of the new buffer the old start-up pull left sample 5 off at every corner of the trim bench. That pull gave 61 nA at 1.75 V, ss and 0 C, because it needed two PMOS thresholds below VIN. It was replaced by 2 uA from the fast bias into XR, in both modes, switched by a detector that releases it once VOUT passes one NMOS threshold. A strong pull had latched the gate low before (note "Slow-corner mismatch sample 5 does not start"), which the unclamped tails now prevent. In low-power mode the pull holds the gate near ground until its release, and the low-power output stage then takes microseconds to bring it back, so at 1 mA with no SRAM capacitance VOUT overshoots towards VIN at start-up (225 to 548 mV at the three corners in the start-up bench, clean-clone CI run of commit a9dff4f). No row limits the overshoot.

Two smaller pulls were tried against it. At 0.5 uA in both modes the same cases overshot by 0.5 to 3.1 mV, and at 1 uA the slow corner still by 252 mV (signoff sim of the start-up bench in low-power mode), but in fast mode fast sample 2 of the trim bench then held VOUT at ground for 34 us after enable with VG near 1.54 V, against the summing circuit's offset, and VOUT then rose to VIN before the loop took it back (signoff sim of the trim bench, extracted). A pull that follows the buffer's bias current, 2 uA in fast mode and 0.5 uA in low-power mode, started every case of the start-up bench with less than 0.1 mV of overshoot, but in the clean-clone CI run of commit 0c23844 the class-AB benches lost their operating point in low-power mode at tt and slow (6 of 18 runs of classab_loop, 2 of 6 of classab). The 2 uA pull of both modes was kept.

## Attempts
Each is a run of the signoff benches named, at the corners named.

1. The pair's well on the midpoint of two resistor halves: the well node floated while the tails were off, and the class-AB loop bench stopped with "timestep too small" at the first step of its power-up seed at every corner (schematic).
2. The pair's well on VIN: 41.7 deg at tt in fast mode at no load with 100 pF, against 43.7 deg with the well on the tail (stability bench, schematic). The well stays on TP.
3. The unclamped part added to the old 1:2 clamped part: the tail at no load rose from 0.148 to 0.162 uA and the same case read 41.7 deg against 44.4 deg without it (summing and stability benches, schematic). The clamped part was cut to 2:5.
4. The clamped part at 1:1 of the copy with the floor halved to 0.05 uA, to double the tails at 0.1 mA while keeping them at no load: fast sample 2 then held the rail at 0.1 mA, but the whole configuration (signoff run, extracted) lost figures in the class-AB benches (9 of 18 and 3 of 6 runs without an operating point), four stability cases were not settled after their 40 us, the quiescent and start-up benches stopped with "timestep too small", and the start with the gate at ground took 41 to 52 us. With the tails at a floor of 0.05 uA the loop leaves a gate at VIN too slowly. The 2:5 part and the 0.1 uA floor were kept.

## Status
No sample of the release bench, and none of the trim bench's 19 runs, now holds the gate at ground. The release row still misses in one run, fast sample 2, for another reason: at 0.1 mA that sample holds VOUT at 0.47 V with VG at 1.52 V, where the start-up pull releases, because the summing circuit's offset at light load exceeds the tails of 1.1 uA there. The largest current in the summing circuit at 0.1 mA is that of the copy's light-load branch, 16 uA into each top node. The same offset at no load is the project row summing_offset_ratio. Both stay in signoff/pending. The figures of the release row and of every other row on the new buffer are those of the CI run named in the README.
