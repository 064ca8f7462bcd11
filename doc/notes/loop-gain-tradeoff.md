# K_P and K_I against the margins at both ends of the load range

## What failed
At the plan's K_P of 2.2 (C_f 0.9 pF on C_M 0.4 pF) the margin at tt was 12.8 deg at no load with 100 pF of SRAM in fast mode, and 30.5 deg in low-power mode at no load. Doubling C_M and C_f (same K_P, half the K_I) gave 75.7 deg at no load but the loop oscillated near 50 MHz after a 10 mA step.

## Cause
At no load the pass gm is 0.13 mS and the loop crosses near 300 kHz, where K_I/s still dominates K_P unless the tails are near their floor, so K_I at no load sets the margin there. At 10 mA the crossover moves to 30 to 200 MHz, where K_P and the gate path's poles set it. The tails' floor of 0.21 uA (the first floor device drew twice its ratio because of its narrow width) held K_I at no load near 16% of its clamp.

## Fix
C_M is 0.8 pF and C_f 1.1 pF (K_P 1.4). The floor device is longer (0.1 uA, 5%) and the tails take half the copy's current. At tt: 45.8 deg at no load with 100 pF and 45.1 deg at 10 mA with 100 pF in fast mode, 58.2 and 59.4 deg in low-power mode at no load with 100 pF and at 1 mA. At K_P 1.7 the no-load case had 58.9 deg and the 10 mA case 43.0 deg. The droop row pays for the lower K_P (failure note "Droop: the summing mirror runs out of range at the start of the step").
