# CI over 30 minutes with the blocks extracted

## What failed
A clean-clone `bash .ci/run` of e2b3c35 took 31 min 12 s and 235 core-minutes on 8 cores, against the 30-minute aim. Before the layouts it took 26 min 55 s and 193 core-minutes.

## Cause
The run is bound by CPU time: 235 core-minutes over 8 cores is 29.4 minutes before the set-up. Magic's netlist with every finger as a device (278 transistors in the buffer against 80) made the regulator's configuration take 282 core-minutes. Joining the fingers again (layout/merge_units.py) brought a stability case back from 4 min 15 s to 2 min 52 s, near the schematic's 3 min 0 s. What is left over the schematic-era run comes from the two block configurations (DRC, LVS and their own rows), the new tests and the wiring capacitance. The trim bench takes about 86 core-minutes and the stability bench about 76.

## Attempts
1. Joined fingers: from 37 minutes for the regulator's configuration alone to 26 minutes.
2. Tests beside the sign-off instead of before it: 31 min 12 s, against 31 min 13 s with the tests first, since the run is CPU-bound.
3. A 20 ns step in the stability bench's 40 us operating-point transient in place of 10 ns: the 16 cases at tt and fast gave the same margins to 0.01 deg and one tt case fell from 2 min 52 s to 2 min 3 s, but the slow case in low-power mode at no load with no SRAM ran for over 8 CPU-minutes without finishing, so it was not taken.

## Fix
Not found. The item stays open in signoff/pending (ci_time).
