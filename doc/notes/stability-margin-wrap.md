# Phase margin read 295 deg for an unstable loop

## What failed
The stability deck printed a margin of 294.7 deg for a loop whose phase at the crossover was -245 deg, and it printed the crossover in hertz under the name crossover_khz.

## Cause
The margin was taken modulo 360 deg, so a negative margin wrapped round to a large positive one.

## Fix
The phase is continuous from near 0 deg at low frequency, so the margin is now 180 deg plus the phase at the last crossover, and may be negative. The crossover is divided by 1000 before it is printed.
