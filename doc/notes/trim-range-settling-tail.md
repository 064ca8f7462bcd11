# Trim range bench reads a short first step

## What failed
The trim range bench applied the codes as a count, 12 us a code, and read VOUT over the last 2 us of each. trim_step_min read 1.89 mV at slow and 2.2 mV at tt, always on the first step (code 0 to 1), while every later step read 2.29 to 2.68 mV.

## Cause
Code 0 is read after 300 us of settling, every later code after 10 us. The slow loop has not settled 10 us after a step, so each later reading carries a lag of about the same size, and the first step alone loses it. With 40 us a code, the slow-corner steps read 2.21, 2.27, 2.31, 2.33 mV and then rise by about 0.01 mV a code up to 2.67 mV (`signoff sim` of the trim range bench at slow, schematic). The steps of a uniform divider grow with VOUT squared, which accounts for a rise of about 0.015 mV a code; the larger rise over the first three codes is a settling tail of the slow loop that halves in about 40 us, so a time constant near 60 us.

## Fix
The bench holds each code for 40 us and reads the last 4 us. A DC sweep of the code, which would give the static steps, was tried: from the second code on, ngspice fell back to a transient operating point at minutes a point.

## Status
Open. trim_step_min still misses at slow by 0.035 mV on the first step, and stays pending. The tail belongs to the slow loop; which of its poles or zeros sets it has not been analysed yet. The trim search's 16 us wait sees the same tail.

## Later
The 60 us tail belonged to the first circuit's slow loop. The OTA of the nested loops has a time constant of 5.0 us at tt, 6.0 us at slow and 4.5 us at fast at 1 mA (slowloop bench), and the trim range bench now holds the first code for 25 us and each later one for 35 us. The first step is no longer short: 2.343 to 2.349 mV smallest step at tt and slow.
