# Slow loop oscillates as a double integrator

## What failed
The first cut compensated the slow loop with a load-tracking zero at VA (a copy of the translator driving 40 pF). In a transient at the typical corner with 1 mA in fast mode, VOUT cycled between 0.74 V and 1.64 V while VA hardly moved. The next cut, an indirect Miller capacitor of 5 pF from VOUT into the mirror diode of the undivided OTA, gave a loop gain of 46 dB at 1 MHz and crossed over at 12 MHz with the phase at -245 deg (dev stability deck, schematic, tt, 1 mA).

## Cause
VA drives the pass device through the translator and the replica, so the plant from VA to VOUT is a transconductance of N gm_tr into the 50 pF. It ranges from about 0.15 mS at no load to 100 mS at 10 mA, and its output pole moves with the load. An integrator at VA on top of it is a double integrator. The zero network needed capacitors of tens of nanofarads to sit below the crossover at every load. The Miller capacitor into the undivided mirror put the whole chain (translator, replica pole, buffer) inside an inner loop that crossed over near 1 GHz.

## Fix
The OTA's two branch currents now reach VA through 50:1 mirrors, with 7.5 pF at VA and 1.9 pF from VOUT into the mirror diode. This is a proportional-integral controller. The proportional gain Cc / (50 C_VA) of about 0.005 keeps the crossover below the buffer's poles at 10 mA, and the integrator sets a crossover of about 7 kHz at no load. On the stability deck at tt in fast mode the margin is 103 deg at 1 mA, 95 deg at 10 mA and 48 deg at no load with 100 pF of SRAM (schematic). The fast path's capacitor was cut from 1.9 pF to 0.12 pF, because at 0.5 pF its loop rose to -1.6 dB at 3 MHz at 1 mA and crossed unity at 10 mA.

## Status
The slow loop is stable at the loads tried at tt. The fast path no longer helps the droop, so the droop row stays open.
