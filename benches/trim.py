#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "ramrail_trim.vvp"
RTL = ROOT / "rtl" / "ramrail_trim.sv"
HARNESS = ROOT / "benches" / "inc" / "harness.inc"
DIGITAL = ROOT / "benches" / "trim_digital.inc"
TOP = ROOT / "cells" / "ramrail_ldo.sp"

TARGET_V = 1.200
SEARCH_TEMP_C = 27.0
SEARCH_VIN_V = 1.80
SEARCH_VDDD_V = 1.20
LOAD_A = 1e-3
STEP = "50n"  # largest step that gives the same code and figures as 10 ns
CODE_BITS = ("c4", "c3", "c2", "c1", "c0")

# The RTL drives the code and strobe in place of the harness's fixed sources.
HARNESS_DROPPED = ("vcode", "bc0", "bc1", "bc2", "bc3", "bc4", "rc0", "rc1", "rc2", "rc3", "rc4", "vstrobe",
                   "rstrobe")

# Times in us. The clock rises at 0.5 us and every 1 us after it, while the logic needs it. Its edges
# cost time steps, so the search run starts it a few cycles before the search and the hold run stops
# it once the code is loaded. The reset is asynchronous: RST_N falls at 1 us, once VDDD is up, so
# that the reset code is set without a clock, and rises at T_RESET.
T_RESET = 1.5
T_LOAD = 2.0
T_ENABLE = 5.0
SETTLED = 45.0  # from enable until VOUT has settled to 0.5 mV at every corner
WINDOW = 4.0
CLOCK_PHASE = 0.5  # the clock's first rising edge in each microsecond
SYNC_CYCLES = 2  # trim and load pass two flip-flops
START_CYCLES = 1
DECIDE_CYCLES = 2  # strobe, then keep or clear the bit
BITS = 5
CLOCK_LEAD = 5  # cycles of clock before the search
HOLD_CLOCKS = 10  # cycles of clock from the start of the hold run, enough to load the code
SETTLE_PARAMETER = re.compile(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)\s*[,;)/]")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|mismatched|no such vector|"
                       r"\bfailed!|can(no|')t open|unable to open|undefined parameter|is not a valid|unknown (model|subckt)")


# NETLIST
# Both sessions use exactly this text, so that the header's seed draws the same mismatch
# in both and the code found by the search is held on the same sample.
NETLIST = """\
.include {header}
.include {cells}
.include {top}
.include harness.inc
.include trim_digital.inc
.option method=gear reltol=1e-4

xdut vin 0 vout vddd ref vtrim en mode c0 c1 c2 c3 c4 strobe cmp ramrail_ldo

* TRIM CONTROLS AT VDDD
vclk clk_s 0 pulse(0 {{vddd_run}} {{t_clk}} 2n 2n 498n 1u {{n_clk}})
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 0.5u 0 0.502u {{vddd_run}} 1u {{vddd_run}} 1.002u 0 {{t_rst}} 0 {{t_rst+2n}} {{vddd_run}})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 {{t_trim}} 0 {{t_trim+2n}} {{vddd_run}})
rstart start_s trim 1k
vload load_s 0 pwl(0 0 {{t_load}} 0 {{t_load+2n}} {{vddd_run}})
rload load_s load 1k
vcin0 cin0_s 0 {{vddd_run*(floor(code_in/1)-2*floor(code_in/2))}}
vcin1 cin1_s 0 {{vddd_run*(floor(code_in/2)-2*floor(code_in/4))}}
vcin2 cin2_s 0 {{vddd_run*(floor(code_in/4)-2*floor(code_in/8))}}
vcin3 cin3_s 0 {{vddd_run*(floor(code_in/8)-2*floor(code_in/16))}}
vcin4 cin4_s 0 {{vddd_run*(floor(code_in/16)-2*floor(code_in/32))}}
rcin0 cin0_s code_in0 1k
rcin1 cin1_s code_in1 1k
rcin2 cin2_s code_in2 1k
rcin3 cin3_s code_in3 1k
rcin4 cin4_s code_in4 1k

* LOGIC INPUT ON CMP
xcmpp cmpn cmp vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmpn cmpn cmp 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwcmpn cmpn 0 5f

* SRAM LOAD
vsink sink_s 0 pwl(0 0 {{t_en}} 0 {{t_en+1u}} {{iload}})
xsink vout 0 sink_s sram_sink
"""

PARAMETERS = (".param powered=0 t_vin=1u vin_run={vin} vddd_run={vddd} vddd={vddd} t_rst={t_rst}u t_en={t_en}u "
              "t_load={t_load} t_trim={t_trim} t_mode={t_mode} mode_after={mode_after} fast=1 code_in={code_in} "
              "csram=100p iload={iload} t_clk={t_clk}u n_clk={n_clk}")

# The code bits as the RTL drives them at the end of a run.
READ_CODE = """\
meas tran c4_end find v(c4) at={read}u
meas tran c3_end find v(c3) at={read}u
meas tran c2_end find v(c2) at={read}u
meas tran c1_end find v(c1) at={read}u
meas tran c0_end find v(c0) at={read}u
.endc
"""

SEARCH_CONTROL = """\
.control
save v(vout) v(vin) v(vddd) v(done) v(c4) v(c3) v(c2) v(c1) v(c0)
tran {step} {stop}u
meas tran vout_reset avg v(vout) from={before_from}u to={before_to}u
meas tran vin_level avg v(vin) from={before_from}u to={before_to}u
meas tran vddd_level avg v(vddd) from={before_from}u to={before_to}u
meas tran done_reset find v(done) at={before_to}u
meas tran done_end find v(done) at={read}u
""" + READ_CODE

HOLD_CONTROL = """\
.control
save v(vout) v(vin) v(vddd) v(c4) v(c3) v(c2) v(c1) v(c0)
tran {step} {stop}u
meas tran vout_fast avg v(vout) from={fast_from}u to={fast_to}u
meas tran vout_low_power avg v(vout) from={lp_from}u to={lp_to}u
meas tran vin_level avg v(vin) from={fast_from}u to={fast_to}u
meas tran vddd_level avg v(vddd) from={fast_from}u to={fast_to}u
""" + READ_CODE


class TrimError(Exception):
    pass


# MEASUREMENT
def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def read_figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times in the log, not once")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise ValueError(f"{name} reads {values[0]!r}, not a number")
        found[name] = float(values[0])
    return found


def decode_code(levels, vddd):
    """The code from the levels of c4..c0. A bit within 0.2 VDDD of VDDD/2 is undefined."""
    if sorted(levels) != sorted(CODE_BITS):
        raise ValueError(f"the code needs exactly {', '.join(CODE_BITS)}, not {', '.join(sorted(levels))}")
    code = 0
    for name, volts in levels.items():
        if not math.isfinite(volts) or abs(volts - vddd / 2) < 0.2 * vddd:
            raise ValueError(f"{name} sits at {volts} V with VDDD at {vddd} V, so its bit is undefined")
        code |= (volts > vddd / 2) << int(name[1:])
    return code


def error_mv(vout):
    if not math.isfinite(vout):
        raise ValueError(f"VOUT reads {vout}")
    return abs(vout - TARGET_V) * 1000


def settle_cycles(text):
    """SETTLE of the trim RTL, the cycles that the search waits after each change of the code."""
    found = SETTLE_PARAMETER.findall(text)
    if len(found) != 1:
        raise ValueError(f"the RTL sets SETTLE {len(found)} times, not once")
    if int(found[0]) < 1:
        raise ValueError(f"SETTLE is {found[0]}, so the search would not wait")
    return int(found[0])


def timing(settle):
    """Times of both runs in us for a search that waits settle cycles a bit.

    The search starts at enable, or later if its first strobe would come before VOUT has
    settled. The code stays at the reset code until that strobe, so the error before trim
    is read just before it, clear of its kickback.
    """
    first_strobe = CLOCK_PHASE + SYNC_CYCLES + START_CYCLES + settle - 1
    trim = max(T_ENABLE, T_ENABLE + SETTLED - first_strobe, CLOCK_LEAD - CLOCK_PHASE)
    cycles = SYNC_CYCLES + START_CYCLES + BITS * (settle + DECIDE_CYCLES)
    strobe = trim + first_strobe
    mode = T_ENABLE + SETTLED
    return {"trim": trim, "reset_from": strobe - 0.5 - WINDOW, "reset_to": strobe - 0.5,
            "search_stop": trim + cycles + 1.5, "mode": mode, "hold_stop": mode + settle}


def analysis_temperatures(text):
    return [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)]


def check_conditions(text, figures, temp, vin, vddd):
    temperatures = analysis_temperatures(text)
    if not temperatures or any(abs(found - temp) > 0.01 for found in temperatures):
        raise ValueError(f"the transient ran at {temperatures or 'no'} C, not {temp:g} C")
    if abs(figures["vin_level"] - vin) > 0.005:
        raise ValueError(f"VIN sat at {figures['vin_level']:.4f} V, not {vin:g} V")
    if abs(figures["vddd_level"] - vddd) > 0.01:
        raise ValueError(f"VDDD sat at {figures['vddd_level']:.4f} V, not {vddd:g} V")


# DECK PREPARATION
def cosim_include(text):
    if "$ROOT/build/rtl/" not in text:
        raise ValueError("the d_cosim include names no $ROOT/build/rtl/ path to replace")
    return text.replace("$ROOT/build/rtl/", "./")


def harness_without_codes(text):
    kept, dropped = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in HARNESS_DROPPED:
            dropped.add(words[0].lower())
        else:
            kept.append(line)
    if missing := sorted(set(HARNESS_DROPPED) - dropped):
        raise ValueError(f"the harness has no {', '.join(missing)} to replace by the RTL's outputs")
    return "\n".join(kept) + "\n"


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise TrimError(f"{', '.join(missing)} not set; run this through signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD"):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise TrimError(f"{name} is {found[name]!r}, not a number") from None
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).exists():
            raise TrimError(f"{name} names {found[name]}, which does not exist")
    return found


def prepare(folder):
    for path in (VVP, RTL, HARNESS, DIGITAL, TOP):
        if not path.is_file():
            raise TrimError(f"{path} is missing" + (" (build the RTL with iverilog first)" if path == VVP else ""))

    # ngspice lowers the case of the path in sim_args, so the .vvp is named relative to the run folder.
    link = folder / VVP.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)

    (folder / "trim_digital.inc").write_text(cosim_include(DIGITAL.read_text()))
    (folder / "harness.inc").write_text(harness_without_codes(HARNESS.read_text()))


def simulate(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    result = log.read_text(errors="replace")
    if errors := log_errors(result):
        raise TrimError(f"ngspice: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with code {done.returncode} (see {log})")
    return result


def deck(title, netlist, parameters, temp, control):
    return f"{title}\n{netlist}\n{PARAMETERS.format(**parameters)}\n.temp {temp:g}\n\n{control}.end\n"


def code_levels(figures):
    return {name: figures[f"{name}_end"] for name in CODE_BITS}


# SESSIONS
def search(folder, netlist, times):
    parameters = dict(vin=SEARCH_VIN_V, vddd=SEARCH_VDDD_V, t_rst=T_RESET, t_en=T_ENABLE, t_load=1, t_trim=f"{times['trim']}u",
                      t_mode=1, mode_after=1, code_in=0, iload=LOAD_A, t_clk=times["trim"] - CLOCK_LEAD + CLOCK_PHASE, n_clk=0)
    control = SEARCH_CONTROL.format(step=STEP, stop=times["search_stop"], before_from=times["reset_from"],
                                    before_to=times["reset_to"], read=times["search_stop"] - 0.5)
    text = simulate(folder, "search", deck("ramrail trim search", netlist, parameters, SEARCH_TEMP_C, control))
    names = ["vout_reset", "vin_level", "vddd_level", "done_reset", "done_end", *(f"{name}_end" for name in CODE_BITS)]
    figures = read_figures(text, names)
    check_conditions(text, figures, SEARCH_TEMP_C, SEARCH_VIN_V, SEARCH_VDDD_V)
    if figures["done_reset"] > SEARCH_VDDD_V / 2 or figures["done_end"] < SEARCH_VDDD_V / 2:
        raise TrimError(f"DONE was {figures['done_reset']:.3f} V before the search and {figures['done_end']:.3f} V at the end")
    return figures["vout_reset"], decode_code(code_levels(figures), SEARCH_VDDD_V)


def hold(folder, netlist, code, corner, times):
    vin, vddd, temp = corner["SIGNOFF_VDD"], corner["SIGNOFF_VDDD"], corner["SIGNOFF_TEMP"]
    mode, stop = times["mode"], times["hold_stop"]
    parameters = dict(vin=vin, vddd=vddd, t_rst=T_RESET, t_en=T_ENABLE, t_load=f"{T_LOAD}u", t_trim=1,
                      t_mode=f"{mode}u", mode_after=0, code_in=code, iload=LOAD_A, t_clk=CLOCK_PHASE, n_clk=HOLD_CLOCKS)
    control = HOLD_CONTROL.format(step=STEP, stop=stop, fast_from=mode - WINDOW, fast_to=mode,
                                  lp_from=stop - WINDOW, lp_to=stop, read=stop - 0.5)
    text = simulate(folder, "hold", deck("ramrail trim hold", netlist, parameters, temp, control))
    names = ["vout_fast", "vout_low_power", "vin_level", "vddd_level", *(f"{name}_end" for name in CODE_BITS)]
    figures = read_figures(text, names)
    check_conditions(text, figures, temp, vin, vddd)
    if (loaded := decode_code(code_levels(figures), vddd)) != code:
        raise TrimError(f"LOAD applied code {loaded}, not the held code {code}")
    return figures["vout_fast"], figures["vout_low_power"]


def main():
    corner = settings()
    folder = Path(corner["SIGNOFF_DIR"])
    prepare(folder)
    netlist = NETLIST.format(header=corner["SIGNOFF_HEADER"], cells=corner["SIGNOFF_NETLIST"], top=TOP)

    times = timing(settle_cycles(RTL.read_text()))
    vout_before, code = search(folder, netlist, times)
    vout_after, vout_after_lp = hold(folder, netlist, code, corner, times)

    print(f"error_before_mv = {error_mv(vout_before):.3f}")
    print(f"error_after_mv = {error_mv(vout_after):.3f}")
    print(f"error_after_lp_mv = {error_mv(vout_after_lp):.3f}")
    print(f"code_held = {code}")
    print(f"vout_before_mv = {vout_before * 1000:.3f}")
    print(f"vout_after_mv = {vout_after * 1000:.3f}")
    print(f"vout_after_lp_mv = {vout_after_lp * 1000:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
