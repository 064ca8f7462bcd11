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

Every figure comes from the schematic (the kit's models, junction areas and estimated wire loads). Nothing is drawn yet. Each names the run that made it.

| row | limit | figure | run |
|---|---|---|---|
| function_tt, trimmed error at 1 mA, fast mode | ≤ 12 mV | 0.97 mV (code 13) | `signoff sim signoff/ramrail.toml trim --corner tt --samples 0` |
| same code held in low-power mode | ≤ 12 mV | 1.08 mV | same run |
| error with the reset code | none | 7.0 mV | same run |

The rows that are not met are listed, with their figures and reasons, in signoff/pending, which CI prints. The trim bench takes about 6.4 core-minutes a run on this machine (one run at tt, measured with /usr/bin/time: 384 s of user time), against a target of 4.

## Set-up

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with the kit's OSDI models, Icarus Verilog 13 and the sign-off command `signoff`, which judges every row of the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every miss is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make trim     # the main job: the whole regulator trimmed by its RTL at the typical corner
make test     # the unit tests of the project's own measurement code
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
