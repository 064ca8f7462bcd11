# Timestep too small at the supply node

## What failed
The start-up bench stopped with "timestep too small" at node vin at tt in fast mode, 8.8 us after enable in the case with 100 pF of SRAM, so signoff voided the run. The same message stopped the trim range bench at the fast corner at the change from code 7 to 8 (note "Trim range bench stops at the fast corner").

## Cause
Not found. Both stops fall on an edge of minimum-size logic with regenerative feedback (the OTA's release and timeout latch, the level shifters), whose nodes carry almost no capacitance, and node vin is only where the error shows. The stops move with the integration method and its tolerances rather than with the circuit.

## Fix
The start-up bench adds 1 Tohm from every node to ground (rshunt = 1e12), as the stability bench does. Four single runs of the failing case to 27 us (rshunt, gear, trtol = 1, abstol 1e-10 with chgtol 1e-14) each ran through, and with rshunt every case of the bench gives a figure at every corner.

Once the level shifters' inner nodes had their 2 fF of wire load (note "Trim range bench stops at the fast corner"), the follower bench of the buffer stopped the same way at the initial timepoint of one level's seed transient, at the slow corner in low-power mode. It takes rshunt as well, and reads 51.5 to 62.1 deg at the three corners as before.

The same wire loads then stopped the comparator bench on one mismatch sample at tt (sample 17, at the strobe edge) and the transient operating point of one stability case (tt, low-power mode, no load, 100 pF). The comparator bench takes rshunt too, which carried that sample through, and the stability and noise benches run their 40 us operating-point transient with a 10 ns step in place of 20 ns, which carried that case through (the 24 cases read 36.6 to 74.4 deg, signoff sim of the stability bench). rshunt in every configuration's options was tried as well: it carried the comparator through but stopped the load-regulation, droop and slow-loop benches the same way at tt, so rshunt is set bench by bench.

With the OTA's start-up boost, whose timer nodes float while the OTA is disabled, the clean-clone CI run of commit 6c918e9 stopped the load regulation and droop benches at the slow corner with "timestep too small" at VIN at 0.60 us, while VIN rose. In a copy of that run's netlist, tying the boost switch off, or 10 fF at any one of the timer's nodes, let the run go on; two devices holding those nodes while disabled carried both benches through but stopped the start-up bench's EN-cycle case at the slow-hot crossing the same way, so they were not kept. Both benches now take rshunt, and a `signoff sim` of both at tt, slow and fast ran through: load regulation 0.018, 0.279 and 0.086 mV, droop 467, 590 and 405 mV at tt, slow and fast.
