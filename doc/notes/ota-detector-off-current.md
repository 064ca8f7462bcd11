# Hold detector drew 12 uA while disabled

## What failed
In the first hold circuit the ota bench read 12 uA from the OTA's supply with EN_H low (initial state of the release transient, schematic, tt), against zero required.

## Cause
The comparator output was pulled to VIN while disabled. Its input device on FB, with its gate at 0 V, then conducted backwards from that output into the comparator's tail node, and from there through the other input device and the mirror diode to ground.

## Fix
No node of the hold is pulled to VIN where a PMOS with a low gate can reach ground from it. The comparator was later replaced by the arrival branch, whose output is pulled to VIN only through an NMOS that is then off. The OTA now draws under 1 pA with EN_H low.
