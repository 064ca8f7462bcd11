# Gate path slower than the plan

## What failed
The gatepath bench opens the regulator loop at C_f and reads VG over VOUT at 10 MHz. Its phase, read as a delay, is 3.6 to 4.3 ns at 0.1 mA, 7.0 to 8.6 ns at 1 mA and 6.8 to 8.3 ns at 10 mA in fast mode, and 10.7 to 12.1 ns at 1 mA in low-power mode, against the plan's 6, 2.5, 0.7 and 2 ns. The gain at 10 MHz and 10 mA is 2.3 to 2.5 where K_P is 1.4 (schematic, CI run named in the README).

## Cause
The path is not flat. At 10 mA it rises to about 2.95 near 2.5 MHz and falls like a high pass below about 400 kHz, with further resonances between 100 and 400 MHz. The sense copy's own loop is closed in the bench as in the regulator, and in one dev run with the copy's drain held apart from SA above 1 MHz the tt figures fell to 4.6, 3.4 and 1.5 ns with a gain of 1.26. The phase at 10 MHz is therefore mostly that peak, not a delay: a pure delay of 6.8 ns would leave no margin at the 86 to 121 MHz crossover of the 10 mA cases, which keep 40.9 deg or more in the stability bench.

## Status
Open. The figures stay stretch rows against the plan's targets, and the loop-design script keeps the plan's delays. The copy's loop gain itself stays below 0 dB (sense_loop, -5.3 to -5.0 dB).
