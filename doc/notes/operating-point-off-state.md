# Operating point lands in the off state or in another state

## What failed
The stability deck's operating point failed gmin and source stepping, and ngspice's transient operating point then took the supply sources at their value at time zero, which is 0 V in the power-up ramp. The regulator came up off. Later, with the supplies at their running values, the operating point printed by op was right but the one that ac solved again landed elsewhere, and the loop gain at no load read -100 dB.

## Cause
The bias core, the VDDD detector and the regulator loop each have more than one solution, and ac solves the operating point again with the seeds alone.

## Fix
The harness has a parameter powered, which starts every ramp at its running value, so a transient operating point starts from the running supplies. The stability and trim range decks seed VOUT, FB, the bias core, VA, VD, VG, the mirror diode and the aid comparators with their running values, and add rshunt of 1 Tohm so that gmin stepping finishes.

## Status
Fixed for the decks that use an operating point.

## Later failure
At 10 mA the transient operating point stopped with "timestep too small, trouble with node vin" at tt and at the fast corner. The harness fed VIN through 0.2 ohm into 1 nF, a 0.2 ns time constant that the start-up surge of the pass device drives hard. With 1 ohm, which is closer to the wiring and bond of a real supply, the same deck converged and gave 94 deg at 10 mA (tt, fast mode, no SRAM load).

The same message came back at 10 mA with 100 pF of SRAM, and in the start-up transient at enable. With 10 nF of decoupling beside the macro (10 ns with the 1 ohm), the deck at 10 mA and 100 pF converged (94 deg at tt, fast mode), as did the same deck with trapezoidal integration or 3 ohm in place of 1 ohm.

At 10 mA with no SRAM load the noise deck still stopped the same way at tt. With trapezoidal integration in place of gear it converged. The decks that need an operating point (stability, load regulation, noise) now use trapezoidal integration.

At the fast corner the load regulation deck still stopped at its first point, and the stability deck stopped at the fast corner in low-power mode at 1 mA with no SRAM load. Every node read NaN at the first step of the transient. With 0.1 ohm in place of 1 ohm (1 ns with the 10 nF, still a plausible supply wiring) the load regulation deck converged at every corner. The stability case still stopped with 0.1 ohm, with a 30 us supply ramp, with a 300 us transient and with a 100 ns step; with gear it converged there but stopped at other corners. With a 20 ns step in place of 50 ns it converged (88 deg), and all 24 stability cases then ran. The same 20 ns step stopped the load regulation and noise decks at 10 mA at tt, where 50 ns had converged. No one step size was found that serves every deck, so each deck keeps the setting with which it ran at every corner: stability 20 ns, load regulation 50 ns, noise 50 ns with a 5 us supply ramp. The harness feeds VIN through 0.1 ohm.

The cause of the NaN at the first step was not found. A run with an op iteration from the seeds before the transient (optran 1 0 0) also converged in both failing decks, but gave 96 deg where the transient gave 88 deg in the same stability case, so the two land on different points; it is not used until that difference is understood.
