# Start with the gate at ground

## What failed
The start-up bench holds the pass gate at ground until EN rises and then lets go, at no load with 100 pF of SRAM. VOUT charges to VIN, falls back through 1.2 V and undershoots to about 0.82 V before it returns, so it settles 29.2 to 44.9 us after enable against the start-up row's 20 us (startup bench with gate_first = 1, signoff sim at the three corners, both modes, schematic). While this case ran inside the start-up bench's own run, its 27 us run ended unsettled and voided the figures of every other case, so the start-up row had no value at any corner.

## Cause
Only the divider discharges VOUT, about 7 uA into 150 pF, so VOUT takes about 14 us at tt to fall from 1.8 to 1.2 V with the pass device off. All that time VG sits at VIN, the sense copy carries nothing and the input tails run at their floor of 0.1 uA. When VOUT passes the target, that floor must pull VG down against the summing circuit's offset current, which at tt is of the same size (project row summing_offset_ratio), so VG stays at VIN until the start-up pull acts near 0.85 V.

## Attempts
1. The OTA's arrival detector made two-sided (VA held at VREF until FB is within about 11 mV from either side) with a timeout three times longer: VOUT still fell to 0.82 V at 30 us at tt in fast mode, since VA was not the cause.
2. The summing circuit's top sources cut from 4 to 1 uA to shrink the offset with them: over the same eight samples at tt the smallest no-load offset ratio of the summing bench fell from 0.14 to 0.007, but the largest stayed at 1.96. The offset comes from the summing mirror, which runs in weak inversion at a few microamperes, not from the top sources.
3. A PMOS cascode between the sense copy and the sense diode, with its gate one VSG below VOUT, so that the copy sees the pass device's drain voltage: VOUT still undershot to 0.86 V and settled about 33 us after enable at tt in fast mode.

## Status
Open. The case is the project row startup_gate_low, with the start-up row's limit, and stays in signoff/pending. The start-up row itself (no load with 0 and 100 pF, 1 mA, the EN cycle and the MODE change) reads 0.3 to 14.5 us at every corner.
