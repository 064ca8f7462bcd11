# OTA bench operating point fell back to a transient

## What failed
The first ota bench took its operating point from ngspice's gmin and source stepping. In about half of the mismatch samples at tt and a third at the slow corner both stepping methods failed, and ngspice's transient operating point took over without an error. Its state had not settled: sample 9 at tt read an offset of 4.46 mV, while the same sample solved properly read 0.50 mV (development decks in build/ota, schematic, ten fixed seeds a corner). With the first hold circuit some samples stopped outright with "Transient op failed, timestep too small".

## Cause
With the OTA's bias taken from ramrail_bias, neither stepping method finds a path through the bias start-up chain (eight weak PMOS in series and the kick device) and the hold logic together. Either block alone converged. Nodes that float while the block is released, such as the tail of a disabled comparator and its mirror, made it worse. Seeding only the OTA's nodes, or only the bias's, left two to three samples in ten on the transient fallback.

## Fix
The bench seeds every node of both cells with a .nodeset near the running state, written relative to VIN where a node follows it. Every node of the OTA is driven in the released state (the arrival branch is switched off and its nodes are pulled to a rail). Newton's method then converges from the seeds, mostly without stepping, and the operating points agree with those that stepping found within 50 uV. None of the 180 runs of the final cell (30 mismatch samples at tt, slow, fast and both crossings, and the signoff run at tt) fell back to a transient.

## Status
Fixed for the offset. In the clean-clone CI runs of commits 134d536 and a54ffad, 4 of the 30 samples at tt fell back to the transient operating point at the start of the power-up transients that time the hold's release and its timeout, after the offset's operating point, which gmin stepping found in every sample; no row uses those transients' figures. The seeds name inner nodes of ramrail_bias, so a change of that cell's net names must be followed in benches/ota.sp.
