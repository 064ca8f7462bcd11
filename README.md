# Ramrail regulator

Ramrail is a capacitor-less low-dropout regulator in IHP SG13G2 for the 1.200 V rail of an SRAM array. It runs from 1.75 to 1.95 V over 0 to 100 °C on sg13_hv devices alone, with 50 pF on chip. A mode pin selects a fast mode for 0 to 10 mA or a low-power mode for 0 to 1 mA. Low-power mode serves the sleeping array, whose current changes slowly, and does not ride out load steps, so the array is clocked only in fast mode. A 5-bit successive-approximation search against a tester reference trims the output to ±12 mV, and the code is held in the trim logic.

```
 VOUT ─┬─ R_top ─ 32 taps ─ R_bottom ─ VSS        trim divider, rppd, 5 uA
       │              │ tap tree (CODE) ─► FB ─────────────────────────┐
       ├─ 1 Mohm ─ FBF ─ 1 Mohm ─ VSS             fast divider, rhigh, compensated by MIM
       │            │                                                  │
       │   VREF ─► OTA ─► VA ─► class-AB buffer (pairs: FBF against VA) ─► VG ─► pass PMOS ─► VOUT
       │   (FB on its inverting input,        folded summing circuit, folded mesh,   │ sense copy
       │    C_A 8.9 pF, VA held at VREF       minimum selector, C_M 0.8 pF           ▼
       │    until FB arrives)                 ◄──── bias from the sense copy ──── SA
       └── C_f 1.1 pF ─► source of the summing circuit's left NMOS cascode (proportional path)
 VTRIM ─► latched comparator ─► CMP ─► trim logic (VDDD) ─► CODE[4:0] ─► level shifters ─► tap tree
```

Two loops share the pass device. The fast loop is the class-AB buffer: its input pairs compare FBF with VA and integrate the difference on the Miller capacitors (K_I), and C_f feeds the derivative of VOUT into the same integrator (K_P = C_f/C_M). The slow loop is the OTA, which moves VA until FB equals VREF and so sets the DC value. A sense copy of the pass device (two fingers of the pass array) biases the summing circuit, the mesh reference and the input tails, so the gate path speeds up with the load. The input tails take four tenths of the copy's current up to a clamp reached at 0.25 mA, with a floor of 5% of the clamp, so K_I falls towards no load. A tenth of the copy's current adds to the tails without a clamp, so the pairs can always steer more than the copy's chain leaves on the integrating node, and a MOS resistor between each pair's two sources holds g_f near 2/R as the tail grows. While VOUT is below an NMOS threshold, a start-up pull of 2 uA brings the gate down. The OTA holds VA at VREF after enable until FB has come within about 65 mV of VREF and its own nodes have settled, or until a timeout, and a second tail doubles its transconductance from enable until a timer, built as the timeout's, ends after that release, so that the slow loop removes the buffer's offset from the held VA at twice its running speed.

The loop was sized first in sizing/loop_design.py (`make loop`), which repeats the plan's ideal-controller study on the kit's sweep of the pass device and then adds the C_f input's pole, the divider lag, a gate delay that follows the load, the clamped K_I and the slow loop. Its typical-corner table lands within 5.5% of the plan's droop figures and within 1 to 2 degrees of its margins (sizing/tables/loop_design.md, generated). With the cells' own C_f, C_M, g_f, C_A and gm_OTA, the C_f input's pole at no load from its bias (the top source and the copy's share), and the plan's gate-path targets in place of measured delays elsewhere, it predicts (model, from a run of `make loop` on the committed script):

| corner | droop, fast mode | worst margin, fast mode | worst margin, low-power mode | slow-loop crossover |
|---|---|---|---|---|
| tt | 164 mV | 43.8° (no load, 150 pF) | 43.6° (no load, 150 pF) | 27 kHz |
| slow | 163 mV | 53.4° (1 mA, 50 pF) | 58.0° (no load, 150 pF) | 25 kHz |
| fast | 187 mV | 41.5° (no load, 150 pF) | 41.3° (no load, 150 pF) | 29 kHz |
| slow-hot crossing | 196 mV | 46.2° (no load, 150 pF) | 45.9° (no load, 150 pF) | 28 kHz |
| fast-cold crossing | 153 mV | 45.3° (no load, 150 pF) | 45.0° (no load, 150 pF) | 26 kHz |

While the OTA's start-up boost doubles gm_OTA, the same script predicts (model, same run of `make loop`) a slow-loop time constant C_A/gm_OTA of 2.8 to 3.2 us instead of 5.5 to 6.4 us, so that a 70 mV offset of FB leaves the 2% band in 4.9 to 5.6 us instead of 9.7 to 11.2 us, and a worst margin at the pass gate of 33.8 to 54.7° for the time the boost lasts (lowest at the fast corner, no load, 150 pF), against 41.3 to 58.0° (sizing/tables/loop_design.md, "Slow loop during the start-up boost").

The script takes the plan's 6, 2.5 and 0.7 ns of gate-path delay at 0.1, 1 and 10 mA, and 2 ns at 1 mA in low-power mode. The gatepath bench now measures the path from VOUT through C_f to VG with the regulator loop open and reads its phase at 10 MHz as a delay (extracted OTA and buffer, in the CI run named under Results): 3.9 to 4.6 ns at 0.1 mA, 6.7 to 8.4 ns at 1 mA, 7.1 to 8.3 ns at 10 mA and 9.9 to 10.9 ns at 1 mA in low-power mode at tt and fast (no operating point at slow), with a gain of 2.15 to 2.21 at 10 mA where K_P is 1.4. The path is not flat there: the sense copy's own loop lifts it near 2.5 MHz, and in one dev run of the bench on the schematic with the copy's drain held apart above 1 MHz the tt figures fell to 4.6, 3.4 and 1.5 ns (doc/notes, "Gate path slower than the plan"). Read as pure delays, 7.1 ns at the 95 to 123 MHz crossover of the 10 mA cases with no SRAM would leave no margin, while those cases keep 34.6 deg or more, so the figures are not fed to the script. The transistors' figures stand beside the script's predictions in the results below.

## Results

The figures in the tables and paragraphs of this section come from one `signoff run` of each configuration in signoff/, in the clean-clone CI run of commit 134d536 named at the end of this section, over every corner and mismatch sample of the row unless the row names fewer, on the cells beside this README. signoff/pending gives the figure of every unmet row. The OTA and the class-AB buffer are simulated from their extracted layouts (Magic's wiring capacitance, each device's fingers joined again) and the other blocks from their schematics (the kit's models, junction areas and estimated wire loads), so every figure of the regulator's table is one of that mix, marked "extracted OTA and buffer". signoff's own table calls these figures "on the schematic". The block rows ota_offset and buffer_phase_margin are also run on each block alone. The loop-design script's prediction is given beside the rows it predicts.

| row | limit | figure (extracted OTA and buffer) | loop-design prediction (model) | bench |
|---|---|---|---|---|
| function_tt, trimmed error at 1 mA, fast mode, tt | ≤ 12 mV | 1.24 mV | | trim |
| trim_after, trim_after_lp, every corner and mismatch sample | ≤ 12 mV | 0.03 to 3.50 mV in fast mode and 0.10 to 3.48 mV in low-power mode, all 18 runs | | trim |
| trim_before, error with the reset code, 1 mA, fast mode, at the corner | none | 2.04 to 5.79 mV | | trim |
| trim_span | ≥ 76 mV | 77.54 to 77.59 mV | | trimrange |
| trim_step_max, trim_step_min | 2.25 to 2.75 mV | 2.345 to 2.664 mV | | trimrange |
| comparator_offset, sigma of 30 samples, tt | ≤ 1.5 mV | 1.10 mV | | comparator |
| droop, 0.1 to 10 mA in 100 ns, fast mode | ≤ 150 mV | 405 (fast), 467 (tt), 590 mV (slow) (not met) | 163 to 187 mV | droop |
| load_regulation, 0 to 10 mA, fast mode | ≤ 8 mV | 0.018 (tt), 0.086 (fast), 0.279 mV (slow) | | loadreg |
| iq_fast, iq_lp, tt | ≤ 160 uA, ≤ 40 uA | 75.3 uA, 32.5 uA | | iq |
| phase_margin, 24 cases, worse of the gate and VA probes | ≥ 45 deg | 33.7 deg worst (fast, low-power mode, 1 mA, no SRAM); 20 of 24 cases 47.3 to 74.4 deg, four below 45 deg (not met) | 41.3 to 58.0 deg | stability |
| buffer_phase_margin | ≥ 45 deg | 56.0 to 66.6 deg (also on the buffer alone) | | buffer_loop |
| classab_phase_margin | ≥ 45 deg | 52.2 to 72.8 deg | 37.5 to 66.3 deg, crossing at 6.0 to 28 MHz | classab_loop |
| classab_bias, classab_minimum | 0.6 to 1.6, ≥ 0.25 | 1.12 to 1.34, 0.40 to 0.51 | | classab |
| mode_ratio, bias_startup | 3.6 to 4.4, ≤ 5 us | 3.94, 1.76 us | | bias |
| startup, EN to 2 % of the settled value: no load with 0 and 100 pF, 1 mA with 0 and 100 pF, VDDD late, EN cycle, MODE change | ≤ 20 us | 0.35 to 10.84 us over the cases (slowest: slow, low-power mode, 1 mA with 100 pF) | | startup |
| ota_offset, sigma of 30 samples (extracted OTA alone) | ≤ 3.75 mV | 1.41 mV | | ota |
| noise, 100 Hz to 100 kHz at 10 mA (stretch), estimate from .noise | ≤ 60 uVrms | 385 (fast) to 574 uVrms (slow) (not met) | | noise |

The project's own rows in signoff/ramrail.toml hold the plan's checks that the specification's table leaves out:

| row | limit | figure (extracted OTA and buffer) | bench |
|---|---|---|---|
| startup_slow_hot, the start-up row's cases at ss, 1.75 V, 100 °C | ≤ 20 us | 6.31 to 11.67 us over the cases | startup |
| startup_gate_low, start with the pass gate held at ground until EN rises, no load, 100 pF | ≤ 20 us | 32.8 to 36.6 us at tt and fast; at slow VOUT still moves by more than 1 mV at 60 us (not met) | startup |
| classab_phase_margin_full_load, the class-AB loop at 10 mA in fast mode and 1 mA in low-power mode | ≥ 45 deg | 17.0 to 44.5 deg in 15 of 18 runs; at slow in fast mode no operating point (not met) | classab_loop |
| fbf_lag_code0, _code16, _code31, FBF's 90 % lag behind a fast VOUT edge | ≤ 5 ns | 0.004 to 0.022 ns | divider_lag |
| slow_loop_tau, slow loop time constant at 1 mA | ≤ 7 us (SETTLE/5) | 4.4 to 6.1 us | slowloop |
| summing_offset_ratio, offset current at no load over the tails' floor, six samples at tt | ≤ 0.25 | 1.50 to 1.85 in samples 2, 4 and 5; no operating point in samples 1, 3 and 6 (not met) | summing |
| summing_net_ratio, net current on the integrating node at 10 mA over the clamped tail, same samples | ≤ 0.25 | 0.02 to 0.23 in samples 2, 4 and 5 (not met) | summing |
| noload_shift, start-up at no load in fast mode and then 1 mA, VOUT's two settled levels apart, on mismatch samples | ≤ 8 mV | 0.016 to 1.22 mV in 11 of 18 runs; samples 3 and 5 hold VOUT at 0.49 to 0.63 V at no load, sample 4 at 1.73 to 1.94 V, slow sample 3 at 1.258 V (not met) | noload |
| noload_shift_lp, the same in low-power mode | ≤ 8 mV | 0.008 to 1.13 mV, all 18 runs | noload |
| release_error, 0.1 to 10 mA and back, on mismatch samples | ≤ 12 mV | 0.06 to 5.7 mV in 16 of 18 runs; 21.6 and 22.1 mV in tt and slow sample 4 (not met) | release |
| sense_loop_gain, peak gain of the sense copy's own loop (stretch) | ≤ 0 dB | -6.7 dB at fast, no crossover; no operating point at tt and slow | sense_loop |
| gate_delay_0p1ma, _1ma, _10ma, _1ma_lp, gate path's phase at 10 MHz as a delay (stretch) | 6, 2.5, 0.7, 2 ns | 3.9 to 4.6, 6.7 to 8.4, 7.1 to 8.3, 9.9 to 10.9 ns (no operating point at slow in low-power mode) | gatepath |
| gate_gain_10ma, ground_current_10ma (stretch) | none | 2.15 to 2.21, 1.14 to 1.25 mA | gatepath |

Start-up: the start-up bench takes the final value over the last 5 us of a run that ends 60 us after each event, and every case settles within 10.84 us at tt, slow and fast and within 11.7 us at the slow-hot crossing, where a `signoff sim` of the bench on the cells of commit a3132d0, before the OTA's start-up boost, took 20.3 to 20.4 us. At start-up in low-power mode with a load and no SRAM capacitance, VOUT overshoots towards VIN before it settles: by 0.52 to 0.54 V at 1 mA at tt, slow and the slow-hot crossing and 0.22 V at the fast corner (the same CI run).

No load on mismatch samples: the rows noload_shift and noload_shift_lp have their figures from a `signoff sim` of the no-load bench on the present cells with the OTA and the buffer extracted, not from the CI run named above. In fast mode three of the six samples lose the rail at some corner, because at no load the summing mirror's offset, 9 to 11% of its 3.7 to 6.4 uA in samples 3 and 4, needs more than the input tails' floor can steer; in low-power mode, with a quarter of the top sources' current, the same samples need up to 1.66 times the tail against the pairs' 2 and hold. Four changes of the top sources and their bias are recorded in doc/notes ("Mismatch samples lose the rail at no load in fast mode"); each held the rail but cost the low-power start at the slow corner or the droop, and none is kept.

The class-AB loop: the loop-design script's class-AB section (sizing/tables/loop_design.md, a model on the sizing tables) gives its crossover at 6.0 to 28.1 MHz at no load and 36.6 to 213 MHz at the mode's full load over the three corners, where the class-AB loop bench, on the extracted buffer, reads 5.7 to 24.4 MHz and 36.6 to 166 MHz in the CI run of commit 134d536. The model's margins, 37.5 to 66.3 deg at no load and -11.7 to 34.3 deg at full load, read low against the bench, since it takes every gate capacitance whole and each pole of the selector apart. It puts the worst pole at ABS, the selector's diode, whose gate is as long as the mesh reference's (doc/notes, "Class-AB loop margin at full load").

The slow loop crosses at 21 to 33 kHz with 75 to 84 deg of margin at the VA probe in every case of the stability bench, against 25 to 29 kHz from the loop-design script, and its time constant at 1 mA is at most 6.1 us, so the search waits SETTLE = 35 cycles of the 1 MHz clock and the trim range bench holds each code for 35 us. FB, the rppd tap that feeds the OTA, takes 225 to 287 ns to half of a VOUT edge and 616 to 756 ns to 90 % (divider_lag, a schematic block in the same run). The summing circuit's offset is the common cause of the open rows other than droop and phase_margin: with VG at VIN the input tails run at their 0.1 uA floor and cannot pull VG down against it, and at 10 mA the mismatch of the sense copy's chain exceeds the clamped tail (doc/notes, "Summing circuit offset against the input tails").

Untrimmed error. Over the 19 trim runs (the nominal run at tt and 18 mismatch samples at the three corners), VOUT before trim has a standard deviation of 3.6 mV about a mean 2.1 mV above 1.200 V and stays within 7.5 mV of that mean. The extracted OTA's offset sigma is 1.41 mV at FB (2.8 mV at VOUT) from 30 samples of the ota bench at tt, and earlier runs of that bench on the schematic that split it gave 0.65 mV from its pair and 1.42 mV from its mirror. The buffer's input offset is absorbed by VA and does not reach VOUT. The divider's mismatch and the comparator's offset (1.10 mV sigma) move the trimmed error only. The six samples that the trim bench draws for the whole regulator are too few for a sigma of their own, so the split is given from the block benches.

In the CI run signoff noted five of the regulator's benches whose operating point converged only by ngspice's transient fallback, iq, stability, noise, release and slowloop, and in the OTA's own run its ota bench (doc/notes, "Operating point of the closed loops"); the droop and load regulation benches, noted in earlier runs, take the same measures. Each of the five fails unless its state is settled: stability and noise check VOUT, FB, VA, VG and every bias branch after their 40 us operating-point transient, and the transient benches check from their own waveform that VOUT is settled before and after the event they measure. In the ota bench the fallback came in 4 of the 30 samples at tt, at the start of the power-up transients that time the hold's release (2 samples) and its timeout (4 samples), whose figures no row and no document of this run uses, and the release transient fails unless its supply current has settled; the row ota_offset comes from the bench's first operating point, which gmin stepping found in every sample. The stability bench's known-answer tests break each condition of its check alone on a stand-in, and a run on the regulator with the transient cut to 2 us printed the state vout=1.668 va=0.600 vg=1.505 and "Error: the operating point is not the settled, regulating state" (signoff sim at tt, fast mode, no load, on the schematic before the layouts).

signoff/pending lists every row that is not met, with its figure and reason, and every part not built yet; CI prints it. The crossings of the corners (slow and hot, fast and cold at 1.75 V, passives against transistors) are in doc/crossings.md, run by `make crossings` outside CI on the cells of a453b38. There is no datasheet yet (signoff/pending). The figures above are those of a `bash .ci/run` on a clean clone of commit 134d536 with an empty HOME, on this machine's 8 cores, in 58 minutes 34 seconds of wall time and 454 core-minutes (user and system time of the run), over the 30-minute aim of CI; the tests took 4 minutes 11 seconds. It ended with exit 0: SIGNOFF OPEN for the regulator, whose every failure is on the pending list, and SIGNOFF PASS for the OTA and the buffer, with both planted faults caught. The droop and load regulation benches add 1 Tohm from every node to ground (rshunt), as the start-up and stability benches do, since without it their slow-corner runs stopped with "timestep too small" at VIN while VIN rose (doc/notes, "Timestep too small at the supply node").

![VOUT and step size against the trim code](doc/plots/trimrange.png)

The plot is drawn by doc/plots/plot_trimrange.py from the trim range bench at each corner (`make plots`), from a `signoff sim` of that bench with the OTA and the buffer extracted, whose figures are those of the CI run to the last digit printed.

## Layout

The error amplifier ramrail_ota and the class-AB buffer ramrail_buffer are drawn by short gdstk scripts (layout/ramrail_ota.py, layout/ramrail_buffer.py; `make layout`), which place the kit's PCells, drawn by KLayout through layout/pcells.py, in rows and wire them with straight Metal1 to Metal4 lines. The input pairs, the mirrors, the mesh pairs and the sense copy's mirrors are interleaved about a common centroid with dummies at the row ends, substrate ties run under every NMOS row, and the MIM capacitors lie over the transistors. doc/notes has a note on each block's layout ("OTA layout", "Buffer layout").

| block | area | devices drawn (units) | DRC | LVS | locked row on the extracted layout, CI run named under Results |
|---|---|---|---|---|---|
| ramrail_ota | 9,372 um² | 61 | 0 errors | match | ota_offset 1.41 mV (≤ 3.75 mV), sigma of 30 samples at tt |
| ramrail_buffer | 12,514 um² | 284 | 0 errors | match | buffer_phase_margin 56.0 to 66.6 deg (≥ 45 deg) |

DRC is the kit's KLayout deck and LVS is Magic's extraction matched by netgen, both run by signoff. layout/rules.py measures two of the kit's rules on both GDS files in CI as well (`make rules`): LU.b, and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. Its tests build small layouts with a known violation of each rule and clean ones (tests/cases/layout_rules.py). Magic extracts every finger as a transistor of its own, so layout/merge_units.py joins the units on the same nets again before the benches simulate them (`make extracted`), with every wiring capacitor kept (doc/notes, "Extracted OTA and buffer in the regulator's benches").

![ramrail_ota layout](doc/plots/ramrail_ota_layout.png)

![ramrail_buffer layout](doc/plots/ramrail_buffer_layout.png)

The plots are drawn from the GDS by doc/plots/plot_layout.py (`make plots`).

Two faults are planted in CI. A patch to the OTA's layout script stops the via stack under each gate at Metal3, and LVS catches it. A patch to the bias cell doubles the low-power part of the class-AB reference mirror, and the iq_lp row catches it.

## Set-up

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with the kit's OSDI models, Icarus Verilog 13, KLayout (which draws the kit's PCells for the layout scripts) and the sign-off command `signoff`, which judges every row of the specification and runs DRC, LVS and the extraction with the kit's decks, Magic and Netgen. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make trim     # the main job: the whole regulator trimmed by its RTL at the typical corner
make test     # the unit tests of the project's own measurement and plot code
```

`bash .ci/run` checks the tools, draws both layouts, runs the rule script on them and extracts them (`make layout rules extracted`), then runs the tests beside `signoff run` on every configuration in signoff/ except signoff/crossings.toml, and prints the pending list. The Python packages (pytest, matplotlib, gdstk) go into build/venv.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device; ramrail_ldo wires them |
| rtl/ | the trim logic, synthesisable SystemVerilog |
| benches/ | plain ngspice decks, one for each row, the trim bench's script and the script that maps device probes onto an extracted block |
| layout/ | the layout scripts of the OTA and the buffer, the kit's PCell and via helpers, the rule script and the joining of extracted fingers |
| sizing/ | the scripts that sweep the kit's devices and the tables they wrote, and the loop-design script |
| signoff/ | the locked limits, the configurations of the regulator, the OTA and the buffer, the crossings and the pending list |
| doc/ | the design review table, the crossings and the notes on each design failure |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults in tests/faults |
