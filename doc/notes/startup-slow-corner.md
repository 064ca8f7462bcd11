# Start-up misses 20 us at the slow corner

## What failed
The start-up bench took the final value as the mean of VOUT over the last 3 us of a run that ended 25 us after enable, while VOUT was still moving at the slow corner, so a start that reached the settled value late read as early: in low-power mode at no load on the cells of commit a9dff4f, 16.4 us against the bench's final value and 22.7 us against the value that VOUT settles on 50 to 55 us after enable (development transients of the regulator at the slow corner, extracted OTA and buffer). The same transients read 20.4 to 21.6 us in low-power mode at 1 mA, after an EN cycle and with VDDD late, in fast mode at no load, and at the slow-hot crossing.

The bench now runs each case to 60 us after its event and takes the final value over the last 5 us, where VOUT must move by no more than 1 mV. It adds 1 mA with 100 pF of SRAM and a case where VDDD arrives 4 us after VIN, and the project row startup_slow_hot runs every case at the slow process at 100 °C.

## Cause
Three delays add up at the slow corner.

1. The gate came down slowly: the start-up pull then gave tens of nanoamperes at 1.75 V and 0 °C. It is now 2 uA from the fast bias (note "A load step latches the pass gate at ground").
2. While the OTA holds VA at VREF, the class-AB buffer's offset holds VOUT 50 to 140 mV below 1.2 V (FB 25 to 70 mV below VREF), in low-power mode most. The OTA counted FB as arrived only within about 12 mV of VREF, so the hold waited for its timeout, 10 to 13 us after enable at the slow corner.
3. After the release the slow loop removes that offset with its time constant C_A/gm_OTA, 5 to 6.5 us at the slow corner and the slow-hot crossing.

## Fix
The OTA's arrival check now takes 17 nA (XRP) against 52 nA before, so FB counts as arrived within about 65 mV of VREF once the OTA's mirror node has settled, and the hold releases once VOUT has arrived and the OTA has settled, and not at the timeout. In the OTA's own bench the release moves by less than 0.1 mV of VA at each corner.

In the case with VDDD late, MODE takes its level once VDDD is up, as the logic that drives it would. With MODE held at its full level from time zero while VDDD was still at ground, that case stopped with "timestep too small" at VIN in fast mode as VDDD passed 0.6 V, at tt under trapezoidal integration and at the fast corner under gear as well. Driving MODE and the code bits from VDDD in the harness, for every bench, instead made the fast corner's 1 mA case in fast mode stop the same way, so the harness was left as it was.

## Attempts
Each is a `signoff sim` of the start-up bench on the extracted OTA and buffer, at the corners named.

1. The wider arrival window, with a start-up pull of 2 uA in fast mode and 0.5 uA in low-power mode: in low-power mode at 1 mA, 18.1 us at the slow corner and 20.65 us at the slow-hot crossing, against 19.8 and 21.0 us with the 12 mV window; every other case at tt, slow and fast within 15.4 us.
2. The OTA's tail from 125 to 188 nA as well, which makes the mirror node settle and the slow loop run 1.4 times faster (gm_OTA 1.89 to 2.22 uS, ota bench): the loop-design script predicted 1.9 to 2.9 degrees less margin at no load with 150 pF, and the start-up bench read 14.1 us at the slow corner and 15.5 us at the slow-hot crossing, but the stability bench read 43.7 deg at tt in fast mode at no load with 100 pF, a case that read 47.3 deg or more with 125 nA in the clean-clone CI run of commit a9dff4f. Not kept.

## Status
The row startup_slow_hot stays in signoff/pending with its figure, 20.3 to 20.4 us with the 2 uA start-up pull of both modes (signoff sim of the start-up bench, extracted OTA and buffer).
