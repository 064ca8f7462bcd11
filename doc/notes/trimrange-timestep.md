# Trim range bench stops at the fast corner

## What failed
In the signoff run of the regulator's configuration on the cells of a453b38, the trim range bench stopped at the fast corner with "timestep too small" at node vin at 305 us, the change from code 7 to 8, so trim_span, trim_step_max and trim_step_min had no value there. tt and slow ran.

## Cause
Not found. The code change switches four bits of the tap tree at once, and the supply node takes the level shifters' edges through 0.1 ohm and 10 nF. With a largest step of 20 ns the same stop had come at tt at the change from code 3 to 4, so the bench runs with 100 ns.

## Attempts
- Trapezoidal integration: the fast corner ran through (span 77.54 mV, steps 2.348 to 2.662 mV), but tt then stopped with "timestep too small" at node vin at 9.3 us, during start-up. Not kept.
- A largest step of 50 ns at the fast corner: not finished within this round.

## Status
Open. The three rows stay in signoff/pending for the fast corner.
