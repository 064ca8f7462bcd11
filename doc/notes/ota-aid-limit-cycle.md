# The OTA's slew aids hold VOUT in a limit cycle

## What failed
With the divided OTA, VA slews at only about 1.3 mV/us, so start-up needs a large-signal aid. Aids that source or sink a fixed 0.1 to 1 uA into VA when FB is 25 mV or more from VREF kept VOUT cycling between about 0.5 V and 1.8 V with a period of 3 us at 1 mA (dev transient deck, schematic, tt, fast mode). VA moved only about 15 mV peak to peak. Without the aids and with VA preset near its final value, the same deck settled to 1.205 V in 25 us.

## Cause
Near regulation a few millivolts at VA move the pass current by hundreds of microamps, and the divider and the aid comparators add some hundreds of nanoseconds of delay. A relay with that delay ahead of an integrator (VA) and a steep plant overshoots by far more than the 50 mV wide dead band, so it never settles.

## Fix
The aid current now decays after enable. A 4.4 pF capacitor couples the aid bias to the OTA's bias diode, so it starts at 3 uA when the bias starts, and a 53 nA source then lets it decay by e in about 3.5 us. The limit cycle shrinks with the aid current and dies out about 35 us after enable, after which the linear loop settles.

## Status
Start-up at 1 mA takes about 45 us, against a limit of 20 us. After the taper, a load step must be recovered by the linear loop alone, which moves VA at about 1.3 mV/us, so the droop and the recovery from a 10 mA step are poor. Both rows stay open.
