# Ramrail regulator

Ramrail is a capacitor-less low-dropout regulator in IHP SG13G2 for the 1.200 V rail of an SRAM array. It runs from 1.75 to 1.95 V over 0 to 100 °C on sg13_hv devices alone, with 50 pF on chip. A mode pin selects a fast mode for 0 to 10 mA or a low-power mode for 0 to 1 mA. A 5-bit successive-approximation search against a tester reference trims the output to ±12 mV, and the code is held in the trim logic.

```
 VOUT ─┬─ R_top ─ 32 taps ─ R_bottom ─ VSS                  divider, rppd, 5 uA
       │              │ tap tree (CODE)
       │              ▼ FB
       │   VREF ─► OTA ─► VA ─► translator ─► VD ─► class-AB buffer ─► VG ─► pass PMOS ─► VOUT
       │           │ 50:1 output mirrors, 7.5 pF at VA       folded mesh, minimum selector
       ├── 1.9 pF ─┘ into the OTA's mirror diode (slow-loop compensation)
       └── C_f ─► common-gate input of the buffer's summing circuit (fast path)
 VTRIM ─► latched comparator ─► CMP ─► trim logic (VDDD) ─► CODE[4:0] ─► level shifters ─► tap tree
```

## Results

Every figure comes from the schematic (the kit's models, junction areas and estimated wire loads), from `signoff sim signoff/ramrail.toml BENCH` runs of the bench named, over every corner of the specification unless the row names fewer. Nothing is drawn yet.

| row | limit | figure | bench |
|---|---|---|---|
| function_tt, trimmed error at 1 mA, fast mode, tt | ≤ 12 mV | 0.97 mV (code 13) | trim, `--corner tt --samples 0` |
| the same code held in low-power mode, tt | ≤ 12 mV | 1.08 mV | trim, same run |
| error with the reset code, tt | none | 7.0 mV | trim, same run |
| trim_after, every corner and mismatch sample | ≤ 12 mV | 0.13 to 33.5 mV; 2 of 18 runs miss, both mismatch sample 6, whose offset lies beyond the trim range (not met) | trim, in the `bash .ci/run` runs at eb1b489 and 8f98c02 |
| trim_span | ≥ 76 mV | 77.1 to 77.9 mV | trimrange |
| trim_step_max, trim_step_min | 2.25 to 2.75 mV | 2.215 (slow, first step, not met) to 2.68 mV | trimrange |
| comparator_offset, sigma of 30 samples, tt | ≤ 1.5 mV | 1.10 mV | comparator |
| load_regulation, 0 to 10 mA, fast mode | ≤ 8 mV | 3.6 (slow), 3.9 (tt), 4.7 mV (fast) | loadreg |
| iq_fast, iq_lp, tt | ≤ 160 uA, ≤ 40 uA | 81 uA, 30 uA | iq |
| phase_margin | ≥ 45 deg | 39.9 deg worst (fast, low-power, no load, 100 pF, not met) | stability |
| buffer_phase_margin | ≥ 45 deg | 58.8 to 70.3 deg | buffer_loop |
| classab_phase_margin | ≥ 45 deg | 85.4 to 92.9 deg | classab_loop |
| classab_bias, classab_minimum | 0.6 to 1.6, ≥ 0.25 | 1.03 to 1.06, 0.47 to 0.53 | classab |
| mode_ratio, bias_startup | 3.6 to 4.4, ≤ 5 us | 3.94, 1.74 us | bias |
| droop, 0.1 to 10 mA in 100 ns | ≤ 150 mV | 1206 to 1208 mV (not met) | droop |
| startup, EN to 2 % | ≤ 20 us | 24.5 to 130.4 us (not met) | startup |
| noise, 100 Hz to 100 kHz at 10 mA (stretch) | ≤ 60 uVrms | 939 (tt) to 1135 uVrms (fast) | noise |

signoff/pending lists every row that is not met, with its reason, and every part not built yet; CI prints it. The model, the logic bench, the flow and the layouts are not built. The trim bench takes 4.5 core-minutes a run (one run at tt, 269 s of user time as `time` reported it around `signoff sim`), against a target of 4. The stability bench is the largest part of CI: its 24 cases took 141 core-minutes in one `signoff sim` run of all corners. The whole CI run on a clean clone (`bash .ci/run`, commit eb1b489) took 47 minutes of wall time and 356 core-minutes on this machine's 8 cores, against an aim of about 30 minutes; the run at 8f98c02 took 50 minutes and 379 core-minutes. Every figure in the table was printed again, unchanged, by that run.

![VOUT and step size against the trim code](doc/plots/trimrange.png)

The plot comes from the schematic: one `signoff sim signoff/ramrail.toml trimrange --corner C` run at each of the three corners (each code held 40 us and read over its last 4 us), drawn by doc/plots/plot_trimrange.py (`make plots` runs both).

## Set-up

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with the kit's OSDI models, Icarus Verilog 13 and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make trim     # the main job: the whole regulator trimmed by its RTL at the typical corner
make test     # the unit tests of the project's own measurement and plot code
```

`bash .ci/run` runs the tests, then `signoff run` on every configuration in signoff/, and prints the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, with the reason for each size beside the device; ramrail_ldo wires them |
| rtl/ | the trim logic, synthesisable SystemVerilog |
| benches/ | plain ngspice decks, one for each row, and the trim bench's script |
| sizing/ | the scripts that sweep the kit's devices and the gm/ID and delay tables they wrote |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review table and the notes on each design failure |
| tests/ | unit tests, with their inputs in tests/cases |
