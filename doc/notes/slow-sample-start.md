# Slow-corner mismatch sample 5 does not start

## What failed
In the trim bench, mismatch sample 5 at the slow corner (ss, 0 C, 1.75 V) stayed off in fast mode (VOUT 0 V, error 1200 mV) and held VOUT at 1686 mV with the gate latched low in low-power mode. The other 17 runs of each row read 0.39 to 4.33 mV (signoff run on the cells of a453b38).

## Cause
With VG at VIN the copy carries nothing and the input tails run at their floor of 0.1 uA. In this sample the summing circuit's offset current exceeds that floor in the direction that holds VG up, and the start-up pull gives only 61 nA at the slow corner with VOUT at 0 V (dev run of the pull alone), because it needs two PMOS thresholds out of 1.75 V at 0 C. Once VG is low the copy carries far more than its share, the summing circuit's net current from the copy's chain exceeds the clamped tails, and VG stays low.

## Attempts
Each is a start-up transient of the regulator with 1 mA at the slow corner with seed 5 (the trim bench's sample 5), 40 us from enable.

1. The start-up pull's two devices four times wider: in fast mode VOUT came up late (1.218 V at 40 us), and the pull then leaked 8.7 nA in regulation at 1.95 V, ff and 100 C.
2. A pull of 2 uA that acts while VOUT is below an NMOS threshold: VOUT rose to 1.42 V by 5 us and stayed there, the gate latched low with the copy at full current.
3. A PMOS cascode between the copy and the sense diode, its gate one VSG below VOUT, so that the copy sees the pass device's drain voltage: VOUT reached 1.1995 V at 25 us in fast mode and 1.1998 V at 40 us in low-power mode. In the summing bench at tt, though, sample 8 then latched with VG at 18 mV and the no-load offset ratios stayed between 0.17 and 1.95, so it was not carried to the other 35 trim runs and not kept.

## Status
Fixed by the unclamped tails and the start-up pull of the note "A load step latches the pass gate at ground", with which attempt 2 no longer leaves the gate low. The mismatch draws of the new buffer are not those of this note's sample 5, and the trim rows trim_after and trim_after_lp are met at every corner and sample in the CI run named in the README.
