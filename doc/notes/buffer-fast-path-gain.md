# Fast path gain and gate slew fall short

## What failed
The fast path (1.9 pF from FAST into a common-gate NMOS at 2 uA, steered into the left summing branch) gives a gain from VOUT to VG of -19 dB at 1 MHz and -10 to -12 dB at 20 MHz in fast mode, against a target of at least 14 dB (a gain of 5). The gate slews at 2.6 to 3.6 V/us in fast mode and 0.7 to 1.0 V/us in low-power mode, against a target of 10 V/us.

## Cause
Above the follower's bandwidth the fast-path current is integrated on the Miller capacitors, so the gain is g_m,CG / (2 pi f C_M). With 60 uS and 2 pF this is 0.24 at 20 MHz. Below that bandwidth the input stage holds VG at VD and the gain is only g_m,CG / g_m,in. The Miller capacitors cannot shrink, because they set 62 to 66 deg of follower margin at 2 pF and left only 47 deg at 1 pF. Slew is the input tail current over the Miller capacitance (4 to 8 uA over 2 pF).

The follower itself bounds the ratio. Its crossover g_m,in / C_M must stay below about half the output pole, which is near 60 MHz (0.8 mS of output pair on about 2 pF, of which 1.7 pF is the pass gate, measured at tt and VSG 0.8 V). The gain at 20 MHz is then at most about 1.5 g_m,CG / g_m,in, and the common-gate input has about the same transconductance as one input pair.

## Status
Not fixed. A gain of 5 at 20 MHz needs a fast-path transconductance at least three times that of the input stage. That means either input pairs with a much lower transconductance (degenerated, which costs the overlap headroom at the slow corner) or several times the 2 uA of the common-gate input, which the 8 uA fast-path budget does not cover. The slew target needs about 20 uA of input tail current at 2 pF. None of this fits the present budget, so the architecture should be reviewed before the droop row is attempted. The two later review findings (driving the translator from the fast path, and a lead capacitor from FAST to VG) were not tried for this reason.
