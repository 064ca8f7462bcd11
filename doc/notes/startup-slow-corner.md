# Start-up misses 20 us at the slow corner

## What failed
The start-up bench took the final value as the mean of VOUT over the last 3 us of a run that ended 25 us after enable, while VOUT was still moving at the slow corner, so a start that reached the settled value late read as early: in low-power mode at no load on the cells of commit a9dff4f, 16.4 us against the bench's final value and 22.7 us against the value that VOUT settles on 50 to 55 us after enable (development transients of the regulator at the slow corner, extracted OTA and buffer). The same transients read 20.4 to 21.6 us in low-power mode at 1 mA, after an EN cycle and with VDDD late, in fast mode at no load, and at the slow-hot crossing.

The bench now runs each case to 60 us after its event and takes the final value over the last 5 us, where VOUT must move by no more than 1 mV. It adds 1 mA with 100 pF of SRAM and a case where VDDD arrives 4 us after VIN, and the project row startup_slow_hot runs every case at the slow process at 100 °C.

## Cause
Three delays added up at the slow corner.

1. The gate came down slowly: the start-up pull then gave tens of nanoamperes at 1.75 V and 0 °C. It is now 2 uA from the fast bias (note "A load step latches the pass gate at ground").
2. While the OTA holds VA at VREF, the class-AB buffer's offset holds VOUT 50 to 140 mV below 1.2 V (FB 25 to 70 mV below VREF), in low-power mode most. The OTA counted FB as arrived only within about 12 mV of VREF, so the hold waited for its timeout, 10 to 13 us after enable at the slow corner. With FB 70 mV below VREF, the pair's DN side carries only about a sixth of the 125 nA tail, so the mirror node DN, which the arrival check waits for, took 5 us to charge at the slow-hot crossing.
3. After the release the slow loop removes that offset with its time constant C_A/gm_OTA, 5.7 to 6.4 us over the corners (loop-design script), so 70 mV took about 10 us to come within 2% of VOUT.

## Fix
The OTA's arrival check takes 17 nA (XRP) against 52 nA before, so FB counts as arrived within about 65 mV of VREF once DN has settled, and the hold releases once VOUT has arrived and not at the timeout.

A start-up boost (XBT, XBS and the timer XBI, XBH, XCB, XBN, XBP) joins a second tail equal to XMT from enable until a timer, a PMOS gate capacitor of about 0.97 pF charged at 62 nA from the release, ends 5 to 13 us later. It doubles gm_OTA while VA is held, which charges DN twice as fast, and for the first microseconds of the slow loop, which halves its time constant while most of the offset is removed. The loop-design script predicts 2.8 to 3.2 us for C_A/gm_OTA during the boost and 34 to 56 degrees of worst margin at the pass gate while it lasts (no load, 150 pF, fast corner lowest), against 42 to 59 degrees without it; the running loop, and every figure of the stability bench, is that of XMT alone.

In the case with VDDD late, MODE takes its level once VDDD is up, as the logic that drives it would. With MODE held at its full level from time zero while VDDD was still at ground, that case stopped with "timestep too small" at VIN in fast mode as VDDD passed 0.6 V, at tt under trapezoidal integration and at the fast corner under gear as well. Driving MODE and the code bits from VDDD in the harness, for every bench, instead made the fast corner's 1 mA case in fast mode stop the same way, so the harness was left as it was.

## Attempts
Each is a `signoff sim` of the start-up bench on the extracted OTA and buffer, at the corners named.

1. The wider arrival window, with a start-up pull of 2 uA in fast mode and 0.5 uA in low-power mode: in low-power mode at 1 mA, 18.1 us at the slow corner and 20.65 us at the slow-hot crossing, against 19.8 and 21.0 us with the 12 mV window; every other case at tt, slow and fast within 15.4 us. With the pull at 2 uA in both modes the slow-hot crossing read 20.3 to 20.4 us.
2. The OTA's tail from 125 to 188 nA as well, which makes the mirror node settle and the slow loop run 1.4 times faster (gm_OTA 1.89 to 2.22 uS, ota bench): the loop-design script predicted 1.9 to 2.9 degrees less margin at no load with 150 pF, and the start-up bench read 14.1 us at the slow corner and 15.5 us at the slow-hot crossing, but the stability bench read 43.7 deg at tt in fast mode at no load with 100 pF, a case that read 47.3 deg or more with 125 nA in the clean-clone CI run of commit a9dff4f. Not kept.
3. The start-up boost above, with the 125 nA tail kept for the running loop. Development transients of the low-power 1 mA case (extracted OTA with the boost added to its netlist): 11.5 us at the slow-hot crossing, 10.7 us at the slow corner, 7.9 us at tt and 6.7 us at the fast corner. With a 0.24 pF timer charged at 17 nA the slow corner's run stopped with "timestep too small" at the boost switch's gate at the release, so the timer copies the timeout's 62 nA and 0.97 pF. On the drawn OTA, a `signoff sim` of the start-up bench at the slow corner, which also runs the slow-hot crossing, read 6.9 to 10.8 us at the slow corner and 7.1 to 11.7 us at the slow-hot crossing over every case of the row. Kept.

In the clean-clone CI run of commit 6c918e9 the load regulation and droop benches stopped at the slow corner with "timestep too small" at VIN at 0.60 us, while VIN rose. The boost timer's nodes BC and BNB, and with them the boost switch's gate, float while the OTA is disabled; in a copy of that run's netlist, tying the switch off or adding 10 fF at any one of those nodes let the load regulation run go on. Two devices that held those nodes while disabled, as XTOFF and XTPOFF hold the timeout's (one clearing C_B, one holding BNB high), let the load regulation and droop benches run through in a `signoff sim` at the slow corner (0.281 mV and 594 mV), but the start-up bench's EN-cycle case at the slow-hot crossing in low-power mode then stopped the same way, 32.3 us into the run, near the release after EN returns. As the note "Timestep too small at the supply node" found for earlier stops, these move with the netlist rather than with a fault of the circuit, and no form was found in the time that carried every bench through, so the two devices were not kept. The load regulation and droop benches take rshunt instead, as the start-up and stability benches do, and a `signoff sim` of both ran through at tt, slow and fast (0.018 to 0.279 mV, and 405 to 590 mV on the open droop row).

The same CI run shows what the boost costs elsewhere. The start with the gate held at ground, an open row, winds VA down faster while VOUT is high: 32.8 to 36.6 us at tt and fast, and at the slow corner VOUT still moves by more than 1 mV at 60 us. release_error, an open row, read 21.6 and 22.1 mV in tt and slow sample 4, against at most 5.1 mV before the boost, while fast sample 2, which gave no figure before, now reads within 5.7 mV. Neither has been traced further.

## Status
Met at every corner and at the slow-hot crossing: the start-up row reads 0.35 to 10.84 us over its cases at tt, slow and fast and startup_slow_hot 6.31 to 11.67 us, in the clean-clone CI run of commit 6c918e9; the row startup_slow_hot has left signoff/pending.
