# Operating point of the closed loops

## What failed
With both loops closed, `op` on the regulator fails: gmin stepping, true gmin stepping and source stepping all fail, and ngspice falls back to a transient operating point from the supplies' values at time zero. The first circuit's benches ran that transient for up to 600 us a case, and the stability bench alone took 141 core-minutes.

## Cause
The bias core, the VDDD detector, the OTA's hold latch and both loops each have more than one DC solution, and the loops' gain is too high for Newton to find the regulating one from seeds.

## Fix
The stability and noise benches take their operating point from `optran` over 40 us from enable with the supplies at their running values, well inside the 100 us limit, because the new loop regulates within about 16 us at every corner. Each then checks that the state is the regulating one (VOUT within 1.15 to 1.25 V, FB within 20 mV of 0.6 V, VA between 0.45 and 0.75 V, VG below VIN, the buffer's, the class-AB and the OTA's bias branches on) and prints an error line that voids the run otherwise. The check fired in a stability run at tt of an earlier buffer sizing, in low-power mode at no load with 100 pF, where VG sat at VIN after 40 us (`signoff sim signoff/ramrail.toml stability --corner tt`, schematic). The transient benches (droop, load regulation, quiescent current, start-up, trim range) check instead that VOUT is regulating in their own windows. The 24 stability cases now take about 60 core-minutes.
