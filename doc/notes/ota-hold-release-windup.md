# VA wound up after the hold released

## What failed
The first hold used a separate comparator on FB and VREF to release VA. At tt it released 2.5 us after enable, with FB at VREF, and VA then rose by 11 mV over the next 4 us although FB stayed above VREF (development transient, schematic, FB following VA with a 0.5 us lag).

## Cause
At 62 nA a branch the OTA's own nodes take microseconds to come up after the bias starts. The pair's wells sit on TAIL, so about 1 pF of gate and well capacitance hangs on the 125 nA tail, and TAIL reached its final 1.2 V only 5 us after enable. While FB was low the pair fed nothing to the mirror, so DN was still near 0 V at the release, XM4 sank almost nothing, and XM2 charged C_A. The comparator had no way to know that the OTA was not ready.

## Fix
The arrival is now read from the OTA itself. XRN copies the mirror device XM3, so it carries XM1's current, and it beats a 52 nA reference only once FB is within about 12 mV of VREF and TAIL and DN have settled. The separate comparator is gone. VA now moves by at most 0.18 mV at the release in every mismatch sample at every corner and crossing (ota bench, `signoff sim` with 30 samples, schematic). The hold lasts longer, 3.5 to 12.9 us after enable over the corners, which is harmless, because VA is held at VREF meanwhile.
