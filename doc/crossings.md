# Crossings of the corners

The specification's corners pair the slow process with 0 °C and 1.75 V and the fast process with 100 °C and 1.95 V. Those pairings bound the speed of the transistors, but thresholds, bias currents, leakage and the passives do not all move with speed, so a block can fail where the corners cross. We therefore run each block's shortest bench once at four crossings, outside CI:

| corner | process | passives | VIN | temperature | VDDD |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 1.75 V | 100 °C | 1.08 V |
| fast_cold | ff | bcs | 1.75 V | 0 °C | 1.08 V |
| slow_bcs | ss | bcs | 1.75 V | 0 °C | 1.08 V |
| fast_wcs | ff | wcs | 1.95 V | 100 °C | 1.32 V |

The last two are the slow and fast corners of the specification with the other corner's resistors, capacitors and bipolars, so that the passives run against the transistors.

## Running them

`make crossings` runs

```
signoff sim -j 2 --out build/crossings signoff/crossings.toml bias ota buffer_loop comparator divider_lag droop stability startup
```

signoff/crossings.toml holds the four corners and stretch rows on each bench's main figures, and includes no locked file. The run leaves each deck and log under build/crossings/spec and the rows' table in build/crossings/spec/table.md, and the other figures below come from those logs. The whole set takes about 40 minutes on two cores (80 core-minutes in the run below). The target exits non-zero while any row gives no value.

| block | bench | what it shows |
|---|---|---|
| bias | bias | start-up time and the fast to low-power ratio of I_REF |
| OTA | ota, the deck of signoff/ramrail_ota.toml | gain, crossover, release and timeout of the hold on VA |
| buffer | buffer_loop | margin of the buffer's own follower loop in both modes |
| comparator | comparator | offset without mismatch, so only the systematic part |
| divider | divider_lag | lag of FB and FBF behind a 10 mV step of VOUT |
| regulator | droop, stability, startup | droop, the two worst cases of the loop margin, start-up |

The comparator and OTA offsets are taken without mismatch, since a single run at each crossing cannot give a sigma. Their mismatch rows stay with the specification's corners.

## Results

Every figure below comes from the schematic, in one `make crossings` run of the cells at commit a453b38. The OTA, the buffer and the level shifters have changed since, and the crossings have not been run on the present cells.

| figure | slow_hot | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|
| bias start, 1 us VIN ramp (us) | 1.84 | 1.24 | 1.76 | 1.06 |
| I_REF ratio, fast over low power | 3.93 | 3.94 | 3.92 | 3.95 |
| OTA gain (dB) | 58.7 | 59.3 | 59.3 | 58.5 |
| OTA crossover (kHz) | 18.9 | 32.4 | 31.7 | 19.4 |
| OTA hold release after enable (us) | 5.91 | 5.57 | 6.85 | 4.29 |
| OTA hold timeout after enable (us) | 9.54 | 7.21 | 8.61 | 7.63 |
| OTA offset without mismatch (mV) | -0.06 | -0.05 | 0.06 | -0.18 |
| buffer margin, low-power mode (deg) | 65.8 | 54.0 | 60.7 | 62.3 |
| buffer margin, fast mode (deg) | 53.8 | 50.5 | 52.7 | 52.5 |
| comparator offset without mismatch (mV) | 0.10 | 0.13 | 0.11 | 0.13 |
| FB lag at 50%, code 16 (ns) | 288 | 229 | 232 | 281 |
| FB lag at 90%, code 16 (ns) | 765 | 614 | 618 | 758 |
| FB lag at 90%, code 31 (ns) | 772 | 621 | 624 | 766 |
| FBF lag at 90%, code 16 (ns) | 0.004 | 0.022 | 0.022 | 0.004 |
| droop, 0.1 to 10 mA in 100 ns (mV) | 689 | 330 | 368 | 589 |
| VOUT 5 us after the step (mV) | 1180 | 1183 | 1201 | 1118 |
| ground current added at 10 mA (uA) | 1028 | 1035 | 1014 | 1040 |
| loop margin, low power, no load, 100 pF (deg) | 54.6 | no value | 60.4 | 55.4 |
| loop margin, fast mode, 10 mA, no SRAM load (deg) | 63.6 | 48.8 | 54.4 | 51.6 |

The start-up bench gives no worst-case figure at any crossing, because its start from a gate at ground does not settle within its run (below). Its other cases settle as follows, in us from the event to the last entry into the 2% band:

| start-up case | slow_hot LP | slow_hot fast | fast_cold LP | fast_cold fast | slow_bcs LP | slow_bcs fast | fast_wcs LP | fast_wcs fast |
|---|---|---|---|---|---|---|---|---|
| no load | 12.8 | 12.2 | stopped | 8.0 | 16.1 | 15.2 | 10.7 | 12.1 |
| no load, 100 pF | 13.6 | 11.9 | 6.1 | 8.5 | 9.6 | 9.5 | 11.0 | 11.3 |
| 1 mA | 17.9 | 13.2 | 10.2 | 8.9 | 12.7 | 9.7 | 15.9 | 13.3 |
| gate at ground | not settled | not settled | stopped | not settled | not settled | not settled | not settled | not settled |
| after an EN cycle | 17.9 | 13.2 | 10.1 | 8.9 | 12.7 | 9.6 | 15.9 | 13.3 |
| after a MODE change | 6.2 | 9.1 | 0.10 | 0.21 | 1.9 | 2.5 | 0.31 | 5.7 |

On those cells the largest overshoot of the first three cases is 51 mV (slow_bcs, low-power mode). With VDDD absent VOUT stays below 14 mV at every crossing.

## What fails at the crossings

- **Start from a gate at ground.** At every crossing VOUT goes to VIN at enable and then falls below its target, to 0.83 to 1.09 V averaged over 24 to 27 us after enable, so the case never enters the 2% band within the run. The specification's corners show the same at tt.
- **fast_cold in low-power mode.** The start-up bench stops with "timestep too small" at node vin just after enable, in the no-load case (2.1 us) and the start from a gate at ground (5.4 us). Its other cases run.
- **fast_cold, low power, no load, 100 pF.** The stability bench's transient operating point stops with "timestep too small", so this crossing has no margin.
- **Droop.** The rail droops 330 to 689 mV against 150 mV, and at fast_wcs it is still 82 mV low 5 us after the step. This is the tuning state of the buffer rather than a crossing effect, since the same cells droop 456 mV at tt.

The slow loop is slowest at slow_hot and fast_wcs, where the OTA crosses near 19 kHz, a time constant near 8.4 us against 6.0 us at the slow corner. The trim search runs at 27 °C and the trim range bench at the specification's corners, so the search's wait of 35 cycles does not have to cover the crossings.
