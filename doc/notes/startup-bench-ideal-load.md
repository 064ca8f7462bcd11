# Start-up bench fails with an ideal load

## What failed
The loaded case of the start-up deck stopped with "timestep too small" at 7.9 us, with VOUT driven to -20 V.

## Cause
The case loaded VOUT with an ideal 1 mA current source from time zero, which pulls the rail below ground while the regulator is still off.

## Fix
The case uses the SRAM sink of the harness, which gives way below about 0.1 V, and ramps its current in after enable.
