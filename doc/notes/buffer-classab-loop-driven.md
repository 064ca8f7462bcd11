# Class-AB loop margin with the output PMOS driven

## What failed
With the gate loaded by 4.7 kohm to VSS, so that the output PMOS sources about 0.25 mA and the selector regulates the output NMOS at its minimum, the class-AB loop crossed at 18.6 MHz with 45.2 deg of phase margin at the fast corner (45.8 deg at tt), against a target of 60 deg.

## Cause
This is the longer of the two control loops (sense NMOS, selector mirror, stacked PMOS, diode, class-AB amplifier), as Section III of "Compact Low-Voltage Power-Efficient Operational Amplifier Cells for VLSI" predicts. The loop gain is set by the ratio of the class-AB amplifier's transconductance to that of the selector's diode, and the first diode (1/2 um at 3 uA) had a low transconductance.

## Fix
The reference and selector diodes are now 2/2 um. This lowers the crossover to 15.5 MHz and gives 55.7 deg (tt), 57.5 deg (slow) and 55.9 deg (fast), above the 45 deg limit but still short of the 60 deg target. The diode sets the source of the mesh NMOS, so going wider costs headroom at the bottom summing nodes, which are now 0.12 V at the slow corner in low-power mode.

Moving the mesh and cascode devices from L = 0.45 um to 1 um was needed first, because the unequal drain voltages at GP and GN gave an offset of up to 29 mV at the class-AB amplifier and I_Q/(2k I_REF) of 1.65 at the fast corner in low-power mode. It is now 1.03 to 1.06.
