# The regulator stays off when the summing circuit's offset beats the tails' floor

## What failed
With the input tails at their floor (5% of the clamp, set while the copy carries nothing) the regulator did not start at tt: VG rose to VIN, VOUT stayed at 0 V, and the bench at no load with 100 pF settled at 0.32 V. At the stuck point the summing mirror's output carried 12.35 uA against 12.24 uA in its input (16 uA top sources).

## Cause
At start-up VG is at VIN, so the copy and with it the tails carry only their floor (0.1 uA). The mirror's input and output sit 10 mV apart in drain voltage (XL 0.134 V, XR 0.144 V) because the class-AB amplifier's gate differs from the mesh reference, and at L = 0.45 um that is about 1% of the branch current. Once that offset exceeds what the pairs can steer, nothing moves VG down.

## Fix
The top sources went back to 4 uA, and a start-up pull enters XR while VOUT is more than two PMOS thresholds below VIN (a diode and a long PMOS with its gate on VOUT, gated by the enable). Fed into YR first, it did nothing, since YR sits within 60 mV of VIN and the diode's drop left no headroom. Into XR it lifts GP and GN and brings VG down. In regulation it sees 0.75 V at most against about 0.9 V of thresholds, so it stays below a nanoampere.

That pull gave only 61 nA at 1.75 V, ss and 0 C. It is now 2 uA from the fast bias into XR, switched off once VOUT passes one NMOS threshold (note "A load step latches the pass gate at ground").
