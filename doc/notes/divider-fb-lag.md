# FB lags VOUT by hundreds of nanoseconds

## What failed
With the nested loops the buffer's integral input first read FB, the tap of the trim divider. In a transient of the regulator at tt (fast mode, VA held at 0.6 V by an ideal source, 0.1 to 10 mA step) VOUT swung between 0.86 V and 1.59 V after the step while FB hardly moved, and the loop rang with a period near 1 us.

## Cause
The trim divider is 959 rppd units of 10 um by 9.35 um. Each half has about 4.3 pF of its own capacitance to substrate, spread along 116 kohm, so it behaves as an RC line. A 100 mV edge on VOUT reached FB by 9% after 100 ns and by 35% after 200 ns (divider alone, tt, code 16, 0.2 pF on FB). Capacitors across the ends (C_ff from VOUT to the top of the string, C_b from its bottom to VSS) do not compensate a distributed line: with 5 and 5 pF FB reached 60% at 50 ns and then crept, with 10 and 8 pF 58% at 50 ns and 88% at 200 ns, with 20 and 18 pF 36% at 50 ns and 87% at 200 ns. Each 10 ns of lag costs about 19 mV of droop.

## Fix
The divider cell has a second output, FBF, from a light divider of two 1 Mohm rhigh resistors (0.6 uA, about 40 fF each to substrate) compensated by 1.0 pF and 0.82 pF of MIM, which with the input pairs' gates gives a ratio of 0.5 at every frequency. The buffer's pairs read FBF. FB feeds only the OTA, which sets the DC value, so its lag no longer enters the fast loop, and FBF's DC ratio only moves VA by a few millivolts. The divider_lag bench prints both lags.
