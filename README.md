# Ramrail regulator

Ramrail is a capacitor-less low-dropout regulator in IHP SG13G2 for the 1.200 V rail of an SRAM array. It runs from 1.75 to 1.95 V over 0 to 100 °C on sg13_hv devices alone, with 50 pF on chip. A mode pin selects a fast mode for 0 to 10 mA or a low-power mode for 0 to 1 mA. A 5-bit successive-approximation search against a tester reference trims the output to ±12 mV, and the code is held in the trim logic.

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

Two loops share the pass device. The fast loop is the class-AB buffer: its input pairs compare FBF with VA and integrate the difference on the Miller capacitors (K_I), and C_f feeds the derivative of VOUT into the same integrator (K_P = C_f/C_M). The slow loop is the OTA, which moves VA until FB equals VREF and so sets the DC value. A sense copy of the pass device (two fingers of the pass array) biases the summing circuit, the mesh reference and the input tails, so the gate path speeds up with the load. The input tails are clamped at their 0.2 mA value with a floor of 5%, so K_I falls towards no load.

The loop was sized first in sizing/loop_design.py (`make loop`), which repeats the plan's ideal-controller study on the kit's sweep of the pass device and then adds the C_f input's pole, the divider lag, a gate delay that follows the load, the clamped K_I and the slow loop. Its typical-corner table lands within 5.5% of the plan's droop figures and within 1 to 2 degrees of its margins (sizing/tables/loop_design.md, generated). With the cells' own C_f, C_M, g_f, C_A and gm_OTA, and with the plan's gate-path targets in place of measured delays, it predicts:

| corner | droop, fast mode | worst margin, fast mode | worst margin, low-power mode | slow-loop crossover |
|---|---|---|---|---|
| tt | 162 mV | 34.6° (0.1 mA, 150 pF) | 39.5° (0.1 mA, 150 pF) | 27 kHz |
| slow | 180 mV | 48.7° | 53.3° | 25 kHz |
| fast | 185 mV | 36.9° | 41.0° | 29 kHz |
| slow-hot crossing | 202 mV | 41.8° | 45.6° | 28 kHz |
| fast-cold crossing | 150 mV | 33.2° | 38.5° | 26 kHz |

The script sees no bench of the gate path's own delay, which is not built, so its droop and its margins at 0.1 mA rest on the plan's 6, 2.5 and 0.7 ns. The transistors' figures stand beside these in the results below.

## Results

Every figure comes from the schematic (the kit's models, junction areas and estimated wire loads), from one `signoff run` of each configuration in signoff/ on the cells of commit a453b38 with the benches committed beside this README, over every corner and mismatch sample of the row unless the row names fewer. Nothing is drawn yet. The loop-design script's prediction is given beside the rows it predicts.

| row | limit | figure | loop-design prediction | bench |
|---|---|---|---|---|
| function_tt, trimmed error at 1 mA, fast mode, tt | ≤ 12 mV | 1.28 mV (code 15) | | trim |
| trim_after, trim_after_lp, every corner and mismatch sample | ≤ 12 mV | 0.39 to 4.33 mV in 17 of 18 runs; slow sample 5 does not start in fast mode (1200 mV) and latches high in low-power mode (486 mV) (not met) | | trim |
| trim_before, error with the reset code, 1 mA, fast mode, at the corner | none | 0.09 to 3.78 mV in 17 of 18 runs | | trim |
| trim_span | ≥ 76 mV | 77.58 (tt), 77.59 mV (slow); not measured at fast, timestep too small (not met) | | trimrange |
| trim_step_max, trim_step_min | 2.25 to 2.75 mV | 2.343 to 2.664 mV at tt and slow; not measured at fast (not met) | | trimrange |
| comparator_offset, sigma of 30 samples, tt | ≤ 1.5 mV | 1.10 mV | | comparator |
| droop, 0.1 to 10 mA in 100 ns, fast mode | ≤ 150 mV | 384 (fast), 456 (tt), 589 mV (slow) (not met) | 162 to 185 mV | droop |
| load_regulation, 0 to 10 mA, fast mode | ≤ 8 mV | 0.11 (slow) to 0.27 mV (fast) | | loadreg |
| iq_fast, iq_lp, tt | ≤ 160 uA, ≤ 40 uA | 75.0 uA, 32.2 uA | | iq |
| phase_margin, 24 cases, worse of the gate and VA probes | ≥ 45 deg | 36.4 deg worst (fast, fast mode, no load, 100 pF); 21 of 24 cases 45.1 to 74.4 deg (not met) | 34.6 to 48.7 deg | stability |
| buffer_phase_margin | ≥ 45 deg | 51.5 to 62.1 deg | | buffer_loop |
| classab_phase_margin | ≥ 45 deg | 46.9 to 74.8 deg | | classab_loop |
| classab_bias, classab_minimum | 0.6 to 1.6, ≥ 0.25 | 1.12 to 1.34, 0.41 to 0.51 | | classab |
| mode_ratio, bias_startup | 3.6 to 4.4, ≤ 5 us | 3.94, 1.76 us | | bias |
| startup, EN to 2 % | ≤ 20 us | 7.5 to 15.7 us for the normal starts; the start with the gate held at ground never settles (not met) | | startup |
| ota_offset, sigma of 30 samples (OTA alone) | ≤ 3.75 mV | 1.53 mV | | ota |
| noise, 100 Hz to 100 kHz at 10 mA (stretch), estimate from .noise | ≤ 60 uVrms | 800 (tt), 681 uVrms (fast); no operating point at slow | | noise |

The slow loop crosses at 23 to 32 kHz with 75 to 84 deg of margin at the VA probe in every case of the stability bench, against 25 to 29 kHz from the loop-design script. Its time constant at 1 mA is 5.0 us at tt, 6.0 us at slow and 4.5 us at fast (slowloop bench, `signoff sim ... slowloop`), so the search waits SETTLE = 35 cycles of the 1 MHz clock, and the trim range bench holds each code for 35 us. The fast divider tap FBF follows a VOUT edge within 0.02 ns, while FB takes 250 ns to half of it and 680 ns to 90% (divider_lag at tt). At 10 mA the regulator draws about 1.0 mA of ground current beside the load, mostly in the sense copy's bias (droop bench at tt).

Untrimmed error. Over the 18 trim runs that started (the nominal run at tt and 17 mismatch samples at the three corners), VOUT before trim has a standard deviation of 1.8 mV about a mean 0.9 mV above 1.200 V and stays within 3.8 mV of it. The OTA's offset sigma is 1.53 mV at FB (3.1 mV at VOUT) from 30 samples of the ota bench at tt, and runs of that bench that split it gave 0.65 mV from its pair and 1.42 mV from its mirror. The buffer's input offset is absorbed by VA and does not reach VOUT. The divider's mismatch and the comparator's offset (1.10 mV sigma) move the trimmed error only. The six samples that the trim bench draws for the whole regulator are too few for a sigma of their own, so the split is given from the block benches.

Two benches of the buffer run outside CI so far, with `signoff sim` from a configuration that lists them: sense_loop, the sense copy's own loop broken at SA, peaks at -5.0 dB in fast mode and -6.0 dB in low-power mode at tt with no crossover; summing gives the summing circuit's offset current at no load as 0.02 to 1.70 times the tails' floor and the net current at 10 mA as 0.12 to 1.60 times the clamped tail over the tt samples, against a quarter in both. Two of those samples lose the rail at no load, the same fault that stops slow sample 5 of the trim bench.

signoff/pending lists every row that is not met, with its figure and reason, and every part not built yet; CI prints it. The crossings of the corners (slow and hot, fast and cold at 1.75 V, passives against transistors) are in doc/crossings.md, run by `make crossings` outside CI. The trim bench takes 3.5 core-minutes a run at tt. The stability bench's 24 cases took about 60 core-minutes in one `signoff sim` run. The whole CI run on a clean clone was not completed before this README was written, so its wall time is not recorded here.

![VOUT and step size against the trim code](doc/plots/trimrange.png)

The plot is from the first circuit and has not been redrawn for this one: `make plots` runs the trim range bench at each corner and draws it with doc/plots/plot_trimrange.py.

## Set-up

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with the kit's OSDI models, Icarus Verilog 13 and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make trim     # the main job: the whole regulator trimmed by its RTL at the typical corner
make test     # the unit tests of the project's own measurement and plot code
```

`bash .ci/run` checks the tools, runs the tests, then `signoff run` on every configuration in signoff/ except signoff/crossings.toml, and prints the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device; ramrail_ldo wires them |
| rtl/ | the trim logic, synthesisable SystemVerilog |
| benches/ | plain ngspice decks, one for each row, and the trim bench's script |
| sizing/ | the scripts that sweep the kit's devices and the tables they wrote, and the loop-design script |
| signoff/ | the locked limits, the configurations of the regulator, the OTA and the buffer, the crossings and the pending list |
| doc/ | the design review table, the crossings and the notes on each design failure |
| tests/ | unit tests, with their inputs in tests/cases |
