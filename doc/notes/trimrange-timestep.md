# Trim range bench stops at the fast corner

## What failed
In the signoff run of the regulator's configuration on the cells of a453b38, the trim range bench stopped at the fast corner with "timestep too small" at node vin at 305 us, the change from code 7 to 8, so trim_span, trim_step_max and trim_step_min had no value there. tt and slow ran.

## Cause
The stops fall on edges of minimum-size logic with regenerative feedback and almost no capacitance on its nodes: the level shifters' latches at a code change, and the OTA's release and timeout latch some 7 us after enable. Which corner stops moved with the integration method and its tolerances rather than with the circuit.

## Attempts
Each is a signoff sim of the trim range bench at the three corners (schematic).

1. Trapezoidal integration: the fast corner ran through (span 77.54 mV, steps 2.348 to 2.662 mV), but tt stopped at 9.3 us, during start-up.
2. Gear with 1 Tohm from every node to ground (rshunt): the same stop at the fast corner at 305 us.
3. Gear with a truncation tolerance of 1: tt and fast ran, slow stopped at 130 us, the change from code 3 to 4.
4. Code edges of 200 ns in place of 10 ns: all three stopped (tt at 235 us, slow at 1005 us, fast at 200 us).
5. Trapezoidal integration with rshunt: slow and fast ran, tt stopped at 9.27 us.

## Fix
The level shifters' inner nodes (both latch nodes, the first buffer stage and the input inverter) and the OTA's logic nodes (RDY, TMOB, TMO, HOLDB, HOLD, ENB) carry an estimated wire load of 2 fF each, as any drawn node does. With those and trapezoidal integration with rshunt, all three corners ran: span 77.55 to 77.59 mV, steps 2.343 to 2.664 mV. The wire loads moved the stop to two other benches, which rshunt in the comparator bench and a 10 ns step in the stability and noise benches' operating-point transient then carried through (note "Timestep too small at the supply node").

## On the extracted blocks
With the OTA and the buffer extracted, trapezoidal integration with rshunt stopped again at code changes, at tt and fast. Gear with rshunt and trapezoidal integration with rshunt and a truncation tolerance of 1 both ran the three corners on Magic's netlist. After the fingers were joined (note "Extracted OTA and buffer in the regulator's benches") Gear stopped at tt, while trapezoidal integration ran it with and without the tighter tolerance. The bench uses trapezoidal integration with rshunt and a truncation tolerance of 1, which ran every corner on both netlists: span 77.54 to 77.58 mV, steps 2.343 to 2.664 mV (signoff sim of each corner on the joined netlist).
