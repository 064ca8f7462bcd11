# Class-AB loop margin at full load

## What failed
The class-AB loop bench measured the folded mesh's control loop only where the pass device carries the divider's 5 uA. The sense copy adds to the mesh reference in proportion to the load (XMSPX, 1:12), so at full load the class-AB amplifier and the selector run at several times their no-load current. With the level stepped down until the pass device carries the mode's full load (10 mA in fast mode, 1 mA in low-power mode), a `signoff sim` of the bench at tt on the extracted buffer read 18.8 to 43.4 deg, against 45 deg, with the loop crossing at 39 to 54 MHz in low-power mode and 151 to 167 MHz in fast mode; the output PMOS driven hard was the worst case in both modes. The project row classab_phase_margin_full_load now runs these cases at every corner.

## Cause
The loop's gain-bandwidth follows the mesh currents, which the sense copy raises about tenfold from no load to 10 mA, while the selector's poles stay where the minimum output current puts them. In a development run at tt in low-power mode at 1 mA with the output PMOS driven, the loop had 36.6 dB of gain, its first pole near 1.2 MHz, a second near 33 MHz and more near 150 MHz, and crossed at 48 MHz.

The class-AB loop's unity-gain frequency is g_AB r_AB g_m,sense/C_G (de Langen and Huijsing, Section III, equation 18), with r_AB = 1/g_m of the selector's diode XMSELD. Development runs of the bench at tt with the buffer's schematic, printing each node's response to the probe, put the worst pole at ABS: XMSELD, W 8 um and L 4 um like XMNREF, has 88 to 96 fF of C_gg against 28 to 91 uS, so with XMCNB's gate and the wiring ABS sits near 40 MHz in low-power mode at 1 mA and near 90 MHz in fast mode at 10 mA, below the crossovers of 52 and 153 MHz. With the output PMOS driven, the SENSE mirror and the SELM cascode, at the selector's 3 uA, add poles near 150 to 220 MHz. The loop-design script's class-AB section (sizing/tables/loop_design.md, "Class-AB control loop") gives the crossovers from the sizing tables within about 10% of the bench at rest and in low-power mode; its margins read low, since it takes every C_gg whole.

## Attempts
Development runs of the bench at tt on the extracted buffer, full load, with a capacitor added to the buffer's netlist, and then drawn:

1. 1 pF from SELM to VIN: 37.4 deg (low-power mode, PMOS driven) and 37.6 to 41.0 deg in fast mode. Not kept.
2. C_D between GP and GN, which the class-AB loop moves apart and the signal moves together: 1 pF gave 49.8 and 50.8 deg with the PMOS driven, 2 pF 60.2 and 62.8 deg, and a 31.5 um square MIM (1.5 pF, bottom plate on GP) 55.9 to 79.2 deg in both modes and drives. Drawn into the buffer's layout, a `signoff sim` of the bench read 81.7 to 91.1 deg at the divider's 5 uA and 50.4 to 84.4 deg at full load at tt, slow and fast. But GP and GN do not move alike in the signal: the stability bench at tt in fast mode at 10 mA with no SRAM read 42.1 deg against 47.3 deg without C_D (the same case with the drawn OTA and the old buffer read 47.3 deg, and with the drawn buffer less its C_D device 48.0 deg), 35.9 against 40.4 deg in low-power mode at 1 mA, and the buffer's follower loop (buffer_phase_margin) fell from 64.2 to 49.9 deg at the slow corner in low-power mode; a 1 pF C_D still read 41.9 deg in the stability case. Not kept, since it moves a case of the regulator's phase margin that holds at tt below 45 deg. Its first placement in the buffer's layout put its bottom plate over the via stack of C_M's top-plate tab on GN, which LVS caught as unmatched nets; it was moved 3.5 um to the right.

3. Lowering r_AB and the pole at ABS. Development runs edited the buffer's netlist and ran the class-AB loop bench at tt with the schematic buffer (its operating point at the slow corner fails on the schematic, as on the unchanged schematic), and the stability bench's cases at tt on the schematic buffer, against the unchanged schematic's 47.5 deg (low-power mode, 1 mA, 100 pF), 54.4 deg (fast mode, 10 mA, no SRAM), 47.7 deg (low-power mode, 1 mA, no SRAM) and 46.1 deg (fast mode, no load, 100 pF). The class-AB figures are for the PMOS driven in low-power mode at 1 mA, the PMOS driven in fast mode at 10 mA and fast mode at 10 mA at rest, against 12.6, 18.4 and 31.8 deg unchanged.
   - XMNREF and XMSELD at W 2 um and L 1 um, the same W/L with a sixteenth of the gate: 26.3, 30.4 and 47.4 deg; the first three stability cases read 45.4, 56.1 and 49.8 deg.
   - A pedestal of a quarter of the copy into both NREF and ABS, diodes at W 4 um and L 1 um: 62.7, 66.9 and 76.4 deg, but 27.7 deg in the stability case in low-power mode at 1 mA with 100 pF, since the copy's current then moves NREF, and with it XMCNL's gate in the summing circuit, four times as much.
   - A pedestal into ABS alone of three times NREF's current, from copies of XMNREF's two sources (I_REF and a twelfth of the copy), with XMSELD four units of XMNREF at L 4 um, so that V_ABS = V_NREF still sets the selector's current: 57.4, 64.3 and 73.3 deg (57.0, 62.0 and 72.2 deg at the fast corner). But the class-AB loop then crossed at 65 MHz in fast mode at 10 mA, below the regulator's loop, which crosses near 120 MHz there, and the stability cases fell to 44.4 deg (fast mode, 10 mA, no SRAM) and 42.3 deg (low-power mode, 1 mA, no SRAM). With one reference current of pedestal and XMSELD two units at L 4 um, 34.7 deg.
   - The diodes at W 2 um and L 1 um with a pedestal of one reference current into ABS, XMSELD two units: 52.8, 54.1 and 68.9 deg on the schematic, and the four stability cases within 1 deg of the unchanged figures. Drawn into the buffer's layout (12,567 um², DRC, LVS and the buffer's own sign-off passed; the layout script first stopped with "cyclic stubs", since the shorter diodes moved the units to their right into columns where stubs from the rows above and below met, and spaces after XMNREF and XMSELD put them back), a `signoff sim` of the class-AB loop, class-AB and buffer loop benches at tt, slow and fast and of the stability bench at tt read: the full-load row 53.6 to 77.9 deg in 15 of 18 runs, the slow corner in fast mode among them (59.8 to 74.0 deg, where the unchanged buffer finds no operating point), the no-load row 82.6 to 88.7 deg, buffer_phase_margin 58.1 to 65.1 deg, and the regulator's stability cases at tt 44.7 to 71.4 deg, among them 44.7 deg in low-power mode at 1 mA and 51.3 deg in fast mode at 10 mA with no SRAM, where the unchanged layout read 40.4 and 47.3 deg in the CI run of 6c918e9. But classab_bias read 1.30 to 1.74 against its limit of 1.6 and classab_minimum fell to 0.30 at the fast corner in low-power mode, and at the slow corner in low-power mode the class-AB bench and the three full-load runs found no operating point. The class-AB amplifier's systematic offset, from its drains at GP and GN, moves the selector's current by (1 + pedestal) times gm/ID of XMSELD times that offset: halving r_AB halves the loop gain that holds the quiescent current, and the loop-design script gives 18 to 33% at no load for 10 mV against 8 to 16% for the drawn cell. Not kept.
   - A lead for a fourth attempt lowers r_AB at high frequency only, so that the loop gain at DC, and with it the quiescent current, stays: a series resistor and capacitor from ABS to VSS with the diodes at W 2 um and L 1 um. With ideal parts, 15 kohm and 3 pF gave 67.0, 51.5 deg (the first two cases) and 54.5 deg at no load in low-power mode with the PMOS driven, where 7 kohm and 5 pF left 42.4 deg, since the no-load crossover, 2 to 3 MHz, falls in the network's phase dip. The stability cases with 15 kohm and 3 pF read 38.1 deg in low-power mode at 1 mA with 100 pF, against 47.5 deg, and 58.2, 52.6 and 46.5 deg in the other three, so the network as tried costs the regulator's loop in low-power mode. A resistor of that value in the kit and a capacitor of 3 pF, about 2,000 um² of MIM, have not been drawn, and the slow corner's operating point with the network is not known.

The bench's way to its state had to change for the full-load search. Each step powered the circuit up from ground in a 40 us seed transient (uic) and found the operating point from the seed's end; with C_D drawn, at tt in low-power mode the seed's first time point did not converge at 1.02 V ("timestep too small" at VIN). Starting the seed with the supply nodes at their values, or with GP at VIN and GN at ground as well, or raising the supplies over 1 us, each moved the failures to other corners and levels, the no-load steps of the locked row among them. The bench now powers up from ground only at its first step and at the step that adds the drive; every other step continues from the step before, with INP moving to the new level in the first microsecond of a seed that starts at that step's operating point. With 0.1 V steps down to full load the slow corner's low-power search then found no operating point at 1.52 V; with 0.05 V steps, the no-load search's, every run of the bench found its state.

## Status
classab_phase_margin_full_load stays in signoff/pending with its figures, after three recorded attempts. The buffer is as before the third attempt. A fix must lower the loop's crossover at full load, or keep the selector's poles above it, without loading the signal at GP and GN, without moving NREF, without slowing the class-AB loop much below the regulator's crossover at full load, and without lowering the class-AB loop's gain at DC.
