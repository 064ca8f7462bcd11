# Extracted OTA and buffer in the regulator's benches

## Run time
Magic extracts every finger of a drawn device as a transistor of its own, so the buffer's 80 devices came out as 278 and the OTA's 38 as 50. With both blocks extracted the regulator's configuration took 37 minutes on 8 cores and 282 core-minutes, against about 25 minutes and 190 core-minutes on the schematic. One stability case (tt, fast mode, no load, no SRAM) took 4 min 15 s against 3 min 0 s on the schematic.

layout/merge_units.py now joins the units on the same nets with the same model and length back into one device with the summed width, finger count and junction areas, and the configurations simulate that netlist (the extracted key). Every wiring capacitor is kept. The buffer then has 85 devices, and the same stability case took 2 min 52 s.

## Benches that stopped on the extracted blocks
The first run of the regulator's configuration on the extracted blocks stopped in six benches, each at a corner that had run on the schematic:

- Class-AB benches (classab at slow in both modes, classab_loop at slow with either output driven): gmin and source stepping failed at one state. With 1 Tohm from every node (rshunt) the low-power runs converged and fast mode still failed at slow. 100 Gohm with an absolute tolerance of 10 pA converged in both modes. Both are small against the microamperes these benches read.
- Buffer loop in low-power mode at tt: after the first level that asks for more than the mode's full load, the next level's power-up transient stopped at its first time point. Every lower level asks for more, so the sweep now ends at the first such level.
- Trim range at tt and fast: "timestep too small" at node vin at a code change. The bench now uses trapezoidal integration with a truncation tolerance of 1 (note "Trim range bench stops at the fast corner").
- The class-AB benches and the summing bench read the drain currents of named devices, which an extracted block renumbers. benches/probes.py runs these decks and turns each such probe into the sum over the block's devices on the same drain, gate and source nets as the schematic's device, so mismatch samples keep their own devices' currents.

## Rows that extraction moved
Figures with the fingers joined are from `signoff run signoff/ramrail.toml` on the committed layouts.

- phase_margin: the worst case moved from 36.6 deg (fast corner, fast mode, no load, 100 pF) to 34.1 deg (fast corner, low-power mode, 1 mA, no SRAM), and tt in low-power mode at 1 mA fell below the limit at 41.0 deg. Four cases now miss, against three on the schematic, and at the slow corner in low-power mode at no load with 100 pF the slow loop has not settled after the bench's 40 us operating-point transient (VOUT 1.263 V, VA 0.640 V), since the OTA releases its hold later. No layout or circuit change was tried for these here. The row was already pending for the gate path's delay at the fast corner (note "Phase margin at the fast corner"), which the added capacitance on SA, PA and XL lengthens.
- trim_after: slow sample 1 reads 11.24 mV in fast mode, within the 12 mV limit, where the schematic read at most 4.20 mV in the runs that started. Sample 5 at the slow corner still does not start.
- droop: 405 (fast), 477 (tt) and 614 mV (slow), against 385, 451 and 590 mV on the schematic (403, 477 and 612 mV with the fingers unjoined). The largest new loads are on SA (202 fF against the estimated 50 fF), PA (139 fF) and XL (81 fF against 20 fF). The row stays pending for the summing circuit's range, since it missed on the schematic already.
- The OTA's hold release moved later by 1 to 2.7 us (note "OTA layout").
- ota_offset reads 1.61 mV on Magic's netlist and 1.18 mV with the fingers joined, each the sigma of 30 samples at tt with the same seeds, against 1.53 mV on the schematic (the limit is 3.75 mV). ngspice draws mismatch once for each instance, so four units of a pair draw four times and the joined device once, and the sigma of 30 samples spreads by about 13% on its own. The OTA's figures in the note "OTA layout" are from Magic's netlist.
