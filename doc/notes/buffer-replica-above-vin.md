# Follower saturated with VD above VIN

## What failed
The first classab bench took the minimum current of the output NMOS with VA at 0 V. At tt and at the fast corner it read 0.2 to 1.6 uA against an I_Q of 26 uA (imin_ratio 0.01 to 0.06, limit 0.25), while the same state from an operating point gave 17 uA. VG sat exactly at VIN.

## Cause
With the translator off, nothing but leakage defines the replica diode node. In the transient VD charged to 1.836 V at a 1.8 V supply. The follower then asked for VG above VIN, so it saturated. The summing circuit demanded more current at its bottom right node than the top branch supplied, the node fell to a few millivolts, and the class-AB amplifier lost the source voltage that its gate bias assumes. The loop settled with the output NMOS almost off. A skewed NMOS input pair (25 mV of built-in offset) was tried first and did not help, because VD rose further than the skew.

## Fix
A long NMOS (0.5/20 um, about 10 nA from the NMOS bias) now sinks a floor current from VD. VD then stays about 0.4 V below VIN at tt with VA at zero, and the pass device carries about 1 uA, 100 times the floor. This is below half the 5 uA divider current, so VOUT cannot creep up at no load, and the slow loop always works above the floor. The highest VG is now 1.39 V (tt), 1.24 V (slow) and 1.73 V (fast), and imin_ratio is 0.47 to 0.53 at every corner in both modes.
