# Comparator offset followed the held SR state

## What failed
The first comparator fed its StrongARM outputs straight into a cross-coupled NAND latch. The nominal offset at tt was -1.79 mV, and with mismatch the offsets of single devices clustered at either -1.7 mV or +2.0 mV whatever device was varied, even an output inverter. A fine sweep of INP - INN on one sample was monotonic, so the bisection itself was sound.

## Cause
A NAND input loads its latch node differently depending on the other input. With Q high, one NAND has its lower NMOS off and the latch node sees a smaller gate load than its twin. The StrongARM decides within about 1 ns of the strobe, so a few fF of imbalance is worth about 40 mV at the latch input and nearly 4 mV at the comparator input. The held state came from the operating point, which any small mismatch tips, so the offset moved with it. In the trim loop this is hysteresis that follows the previous decision.

## Fix
Each StrongARM output now drives one minimum inverter, and the inverters drive a NOR latch. Both inverters see the same precharged input and a low output at the moment of decision, so the load no longer depends on the held state. The nominal offset fell to 0.12 mV (tt), 0.10 mV (slow) and 0.14 mV (fast), and the sigma over 30 samples at tt is 1.10 mV.
