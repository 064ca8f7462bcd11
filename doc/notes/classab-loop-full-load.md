# Class-AB loop margin at full load

## What failed
The class-AB loop bench measured the folded mesh's control loop only where the pass device carries the divider's 5 uA. The sense copy adds to the mesh reference in proportion to the load (XMSPX, 1:12), so at full load the class-AB amplifier and the selector run at several times their no-load current. With the level stepped down until the pass device carries the mode's full load (10 mA in fast mode, 1 mA in low-power mode), a `signoff sim` of the bench at tt on the extracted buffer read 18.8 to 43.4 deg, against 45 deg, with the loop crossing at 39 to 54 MHz in low-power mode and 151 to 167 MHz in fast mode; the output PMOS driven hard was the worst case in both modes. The project row classab_phase_margin_full_load now runs these cases at every corner.

## Cause
The loop's gain-bandwidth follows the mesh currents, which the sense copy raises about tenfold from no load to 10 mA, while the selector's poles stay where the minimum output current puts them. In a development run at tt in low-power mode at 1 mA with the output PMOS driven, the loop had 36.6 dB of gain, its first pole near 1.2 MHz, a second near 33 MHz and more near 150 MHz, and crossed at 48 MHz.

## Attempts
Development runs of the bench at tt on the extracted buffer, full load, with a capacitor added to the buffer's netlist, and then drawn:

1. 1 pF from SELM to VIN: 37.4 deg (low-power mode, PMOS driven) and 37.6 to 41.0 deg in fast mode. Not kept.
2. C_D between GP and GN, which the class-AB loop moves apart and the signal moves together: 1 pF gave 49.8 and 50.8 deg with the PMOS driven, 2 pF 60.2 and 62.8 deg, and a 31.5 um square MIM (1.5 pF, bottom plate on GP) 55.9 to 79.2 deg in both modes and drives. Drawn into the buffer's layout, a `signoff sim` of the bench read 81.7 to 91.1 deg at the divider's 5 uA and 50.4 to 84.4 deg at full load at tt, slow and fast. But GP and GN do not move alike in the signal: the stability bench at tt in fast mode at 10 mA with no SRAM read 42.1 deg against 47.3 deg without C_D (the same case with the drawn OTA and the old buffer read 47.3 deg, and with the drawn buffer less its C_D device 48.0 deg), 35.9 against 40.4 deg in low-power mode at 1 mA, and the buffer's follower loop (buffer_phase_margin) fell from 64.2 to 49.9 deg at the slow corner in low-power mode; a 1 pF C_D still read 41.9 deg in the stability case. Not kept, since it moves a case of the regulator's phase margin that holds at tt below 45 deg. Its first placement in the buffer's layout put its bottom plate over the via stack of C_M's top-plate tab on GN, which LVS caught as unmatched nets; it was moved 3.5 um to the right.

The bench's way to its state had to change for the full-load search. Each step powered the circuit up from ground in a 40 us seed transient (uic) and found the operating point from the seed's end; with C_D drawn, at tt in low-power mode the seed's first time point did not converge at 1.02 V ("timestep too small" at VIN). Starting the seed with the supply nodes at their values, or with GP at VIN and GN at ground as well, or raising the supplies over 1 us, each moved the failures to other corners and levels, the no-load steps of the locked row among them. The bench now powers up from ground only at its first step and at the step that adds the drive; every other step continues from the step before, with INP moving to the new level in the first microsecond of a seed that starts at that step's operating point. With 0.1 V steps down to full load the slow corner's low-power search then found no operating point at 1.52 V; with 0.05 V steps, the no-load search's, every run of the bench found its state.

## Status
classab_phase_margin_full_load stays in signoff/pending with its figures. A fix must lower the loop's crossover at full load without loading the signal at GP and GN, or keep the selector's poles above it as the mesh currents grow.
