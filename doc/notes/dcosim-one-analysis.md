# d_cosim runs Icarus for one analysis only

## What failed
Trim decks with the RTL in d_cosim (simulation="ivlng") gave a correct search in the first transient, but any analysis after it in the same ngspice session saw the logic with no ports at all. The log then shows, for the instance atrim, "mismatched XSPICE/co-simulator input counts: 10/0" and "output counts: 7/0", and the code outputs sit at their undefined level. The same happens when a .op, a second tran, or a reset and tran precede the search.

## Cause
The Icarus engine is loaded once per session and cannot be started again, so only the first analysis gets a live Verilog model.

## Fix
A deck that uses benches/trim_digital.inc runs exactly one transient and no .op before it. To measure a held code at another supply or temperature, a second ngspice session with the same netlist and seed reproduces the same mismatch draws, and the code is applied there through load and code_in. signoff's error check matches the "mismatched" message, so a deck that breaks this rule fails rather than passing on stale codes.

## Related hazard
ngspice lowers the case of the path in sim_args. A path with a capital letter makes Icarus find no file and gives the same 10/0 message. signoff links the file into the run folder under a lower-case name when the deck names it through $ROOT. A command bench must do the same (link the .vvp into $SIGNOFF_DIR and name it ./ramrail_trim.vvp).
