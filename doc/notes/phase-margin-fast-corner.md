# Phase margin at the fast corner

## What failed
The phase_margin row (each of 24 cases at least 45 deg, the worse of the gate probe and the VA probe) is missed in three cases, all at the fast corner (ff, 100 C, 1.95 V): 36.6 deg in fast mode at no load with 100 pF of SRAM, 39.2 deg in low-power mode at 1 mA and 40.9 deg in fast mode at 10 mA, both with no SRAM (signoff sim of the stability bench with the 2 fF logic wire loads and rshunt; 36.4 deg on the cells of a453b38). The other 21 cases read 45.1 to 74.4 deg. At 10 mA the loop crosses at 86 to 121 MHz with no SRAM.

## Attempts
Each is a run of the stability deck (schematic), at the corner named.

1. K_P 2.2 (C_f 0.9 pF on C_M 0.4 pF), the plan's value: 12.8 deg at tt in fast mode at no load with 100 pF, 30.5 deg in low-power mode at no load.
2. C_f and C_M both doubled (K_P 2.2, half the K_I): 75.7 deg at no load at tt, but the loop rang near 50 MHz after a 10 mA step.
3. K_P 1.7: 58.9 deg at no load and 43.0 deg at 10 mA with 100 pF, at tt.
4. K_P 1.4 (kept): 45.8 and 45.1 deg in the same two cases at tt; at the fast corner the three cases above.
5. The sense copy's share of the mesh reference (XMSPX) at 1:8 in place of 1:12: 38 deg in low-power mode at 1 mA with 100 pF at the fast corner. At 1:16: 37 deg at 10 mA with no SRAM at the fast corner.

## Cause
At no load the loop crosses near 300 kHz, where K_I/s still outweighs K_P, so that margin follows the input tails' current at no load. At 10 mA the loop crosses at 30 to 200 MHz, where the gate path's poles take the margin. K_P sets the balance between the two ends (note "K_P and K_I against the margins at both ends of the load range"), and no value of it holds both at the fast corner. The gate path's delay that the loop-design script assumes is the plan's target, because the gate-path bench is newer than this sizing.

## Status
Open, with the best figure 36.6 deg in signoff/pending.
