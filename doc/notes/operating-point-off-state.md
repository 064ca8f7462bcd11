# Operating point lands in the off state or in another state

## What failed
The stability deck's operating point failed gmin and source stepping, and ngspice's transient operating point then took the supply sources at their value at time zero, which is 0 V in the power-up ramp. The regulator came up off. Later, with the supplies at their running values, the operating point printed by op was right but the one that ac solved again landed elsewhere, and the loop gain at no load read -100 dB.

## Cause
The bias core, the VDDD detector and the regulator loop each have more than one solution, and ac solves the operating point again with the seeds alone.

## Fix
The harness has a parameter powered, which starts every ramp at its running value, so a transient operating point starts from the running supplies. The stability and trim range decks seed VOUT, FB, the bias core, VA, VD, VG, the mirror diode and the aid comparators with their running values, and add rshunt of 1 Tohm so that gmin stepping finishes.

## Status
Fixed for the decks that use an operating point.
