# Timestep too small at the comparator strobe

## What failed
One of 30 mismatch samples of the comparator bench stopped with "Timestep too small" at node vin, 3.6 ns after the strobe rose, with gear integration and reltol=1e-4 already set.

## Cause
VIN was fed through 1 ohm with no capacitance on the node. The StrongARM takes a current spike of about 1 mA within a nanosecond, and that sample's latch resolved at the same instant as the levelshift edge.

## Fix
The bench puts 100 pF of supply decoupling on VIN behind its 1 ohm, as a pin has. The sample then resolves to the same offset (-0.33 mV), and all 30 samples run. Setting maxord=2 also cured it, but we kept the physical fix. A whole-regulator bench that feeds VIN through a resistor needs decoupling there too.
