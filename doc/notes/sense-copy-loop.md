# Sense copy loop

## What failed
Three faults came from the sense copy of the pass device closing a loop through the bias it sets.

- With the copy inside the buffer, on the driving side of the stability bench's gate probe, the loop gain read -180 deg at low frequency (tt, 10 mA), so the probe measured a loop that contained another closed loop.
- With the light-load branch of the copy (four times the ratio, clamped at 16 uA) feeding both top nodes of the summing circuit six to one, the margin at tt was 20 deg at no load and -50 deg at 0.1 mA with 100 pF of SRAM. The loop gain stayed flat near -10 dB from 1 to 60 MHz while its phase kept falling.
- With the same branch feeding the mesh reference two to one, the loop gain at 0.1 mA with 100 pF rose back to 0 dB near 25 MHz, and the margin read -303 deg.

## Cause
The copy's current reaches the right top node directly, but it reaches the bottom of the right branch only through the left branch and the summing mirror. The lag between the two is a net current on the gate's integrator, proportional to the rate of change of the added current, so the copy's loop has a flat gain of about the mirror's delay times the added transconductance over C_M. At light load the high-ratio branch makes that gain comparable to the main loop's. Through the mesh reference the added bias changes both output devices through the class-AB loop, whose response is not symmetric at high frequency.

## Fix
The copy is two fingers of the pass array (ramrail_pass, port SA), so the gate probe breaks its loop as well as the main one. The linear part of the copy's current is added to both top nodes and half of it is taken back at XL and XR one mirror earlier, which cuts the lag term. The light-load branch feeds the top nodes two to one and is clamped from 0.2 mA, so it adds no slope there, and it no longer feeds the mesh reference. At tt the margin is then 45.8 deg at no load and 78.9 deg at 0.1 mA, both with 100 pF (dev runs of the stability deck, schematic). The sense_loop bench prints the copy's loop gain.
