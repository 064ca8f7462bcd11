# Droop: the summing mirror runs out of range at the start of the step

## What failed
The droop row (0.1 to 10 mA in 100 ns into 50 pF, at most 150 mV) is missed. Attempts, each a transient of the regulator in fast mode (schematic, dev decks):

1. Linear sense copy into both top nodes, C_M 0.4 pF, C_f 0.9 pF (K_P 2.2), VA from an ideal 0.6 V source: 134 mV at tt, 184 mV at the slow-hot crossing.
2. As 1 with the clamped light-load branch feeding the top nodes six to one and the mesh reference two to one: 102 mV at tt, 132 mV at slow-hot and 90 mV at fast-cold, but the loop had -50 deg at 0.1 mA with 100 pF (failure note "Sense copy loop"), so it was not kept.
3. The sizing that holds the margins (C_M 0.8 pF, C_f 1.1 pF, K_P 1.4, light-load branch two to one into the top nodes only, half of the linear addition taken back at the bottom), with the OTA: the figure of the CI run is in signoff/pending.

## Cause
The C_f current reaches the gate through the summing mirror, which can only stop sinking: when VOUT falls faster than the loop follows, C_f draws more than the mirror's bias from MIRA and the mirror cuts off (MIRA fell to 0 V within 20 ns in every failing run). The gate then moves at that bias over C_M, VOUT falls further and the loop recovers late and rings. The larger the bias the mirror carries from the copy, the larger its range, but the same bias enlarges the copy's own loop.

## Status
Open. A C_f path that is class-AB in the droop direction (a PMOS diode pulled down by C_f, mirrored into the right top node, with its bias balanced at the bottom by the same mirror row) is the next step. It was not built in this round.
