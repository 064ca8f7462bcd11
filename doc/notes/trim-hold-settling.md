# Held code read 6 mV high after trim

## What failed
At tt the search settled on code 13 and VOUT sat at 1.1985 V during the search, but the hold run read 1.2058 V in fast mode, an error of 5.8 mV against 1.5 mV expected.

## Cause
After the aids fade, VOUT settles with a slow tail of some tens of microseconds. The hold run measured 51 us after enable, before the tail had gone, and the search started while VOUT at the reset code was still falling.

## Fix
The search starts 95 us after enable and the fast-mode window of the hold run ends 115 us after enable.

## Later
With the nested loops VOUT settles within about 16 us of enable, so the search now starts 12.5 us after enable, waits SETTLE = 35 cycles a bit, and the hold run reads fast mode before 50 us and low-power mode before 85 us (benches/trim.py takes its times from SETTLE in the RTL).
