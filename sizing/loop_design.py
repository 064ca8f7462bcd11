#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# CELL FIGURES
# Each entry is (value, source). Bench figures of the buffer and the OTA replace these entries corner by corner.
# Gate-path poles are keyed by pass current in A and give (output stage and mesh, C_f input) time constants.
# The output stage's pole acts on both paths and the C_f input's pole on the proportional path alone, and
# together they make up the gate-path delay at that current. Between keys the poles are interpolated
# log-log, and beyond the end keys the end value is held.
CELL_SET = "cell sizes, OTA bench, gate path from plan targets"
PLAN = "plan target"
CELL = "cells/ramrail_buffer.sp"
OTA = "ota bench, mean of 30 samples"
GATE_FAST = {1e-4: (4.16e-9, 1.84e-9), 1e-3: (1.73e-9, 0.77e-9), 1e-2: (0.49e-9, 0.21e-9)}
GATE_LOW_POWER = {1e-3: (1.23e-9, 0.77e-9)}
GATE_FAST_SOURCE = (PLAN + ": 6, 2.5 and 0.7 ns at 0.1, 1 and 10 mA, of which the C_f input takes "
                    "1/wT + C_f/15 mS at 10 mA (fT 2.35 GHz) and the same share below")
GATE_LOW_POWER_SOURCE = PLAN + ": 2 ns at 1 mA, held at lighter loads, C_f input as in fast mode"
CELL_FIGURES = {
    "tt": {
        "c_f": (1.1e-12, CELL + ": XCF, 27 um square MIM"),
        "c_m": (0.8e-12, CELL + ": XCMP and XCMN, 0.4 pF each"),
        "g_f": (4.2e-05, CELL + ": both pairs in weak inversion at the 2 uA clamp, I/(2 n UT) each, over 1 + a"),
        "gate_fast": (GATE_FAST, GATE_FAST_SOURCE),
        "gate_low_power": (GATE_LOW_POWER, GATE_LOW_POWER_SOURCE),
        "divider_lag": (3e-9, PLAN + ": FBF, the fast divider tap, follows VOUT within a few ns"),
        "c_a": (8.9e-12, "cells/ramrail_ota.sp: 77 um square MIM"),
        "gm_ota": (1.52e-06, OTA),
    },
    "slow": {
        "c_f": (1.1e-12, CELL + ": XCF, 27 um square MIM"),
        "c_m": (0.8e-12, CELL + ": XCMP and XCMN, 0.4 pF each"),
        "g_f": (2.4e-05, CELL + ": PMOS pair alone at the 2 uA clamp, over 1 + a; the NMOS tail has no headroom at 1.75 V and 0 C"),
        "gate_fast": (GATE_FAST, GATE_FAST_SOURCE),
        "gate_low_power": (GATE_LOW_POWER, GATE_LOW_POWER_SOURCE),
        "divider_lag": (3e-9, PLAN + ": FBF, the fast divider tap, follows VOUT within a few ns"),
        "c_a": (8.9e-12, "cells/ramrail_ota.sp: 77 um square MIM"),
        "gm_ota": (1.4e-06, OTA),
    },
    "fast": {
        "c_f": (1.1e-12, CELL + ": XCF, 27 um square MIM"),
        "c_m": (0.8e-12, CELL + ": XCMP and XCMN, 0.4 pF each"),
        "g_f": (3.5e-05, CELL + ": both pairs in weak inversion at the 2 uA clamp, I/(2 n UT) each at 100 C, over 1 + a"),
        "gate_fast": (GATE_FAST, GATE_FAST_SOURCE),
        "gate_low_power": (GATE_LOW_POWER, GATE_LOW_POWER_SOURCE),
        "divider_lag": (3e-9, PLAN + ": FBF, the fast divider tap, follows VOUT within a few ns"),
        "c_a": (8.9e-12, "cells/ramrail_ota.sp: 77 um square MIM"),
        "gm_ota": (1.61e-06, OTA),
    },
    "slow_hot": {
        "c_f": (1.1e-12, CELL + ": XCF, 27 um square MIM"),
        "c_m": (0.8e-12, CELL + ": XCMP and XCMN, 0.4 pF each"),
        "g_f": (2.8e-05, CELL + ": PMOS pair alone at 1.75 V, weak inversion at 100 C, over 1 + a"),
        "gate_fast": (GATE_FAST, GATE_FAST_SOURCE),
        "gate_low_power": (GATE_LOW_POWER, GATE_LOW_POWER_SOURCE),
        "divider_lag": (3e-9, PLAN + ": FBF, the fast divider tap, follows VOUT within a few ns"),
        "c_a": (8.9e-12, "cells/ramrail_ota.sp: 77 um square MIM"),
        "gm_ota": (1.56e-06, OTA),
    },
    "fast_cold": {
        "c_f": (1.1e-12, CELL + ": XCF, 27 um square MIM"),
        "c_m": (0.8e-12, CELL + ": XCMP and XCMN, 0.4 pF each"),
        "g_f": (4.5e-05, CELL + ": both pairs in weak inversion at the 2 uA clamp at 0 C, over 1 + a"),
        "gate_fast": (GATE_FAST, GATE_FAST_SOURCE),
        "gate_low_power": (GATE_LOW_POWER, GATE_LOW_POWER_SOURCE),
        "divider_lag": (3e-9, PLAN + ": FBF, the fast divider tap, follows VOUT within a few ns"),
        "c_a": (8.9e-12, "cells/ramrail_ota.sp: 77 um square MIM"),
        "gm_ota": (1.43e-06, OTA),
    },
}
KI_FLOOR = (0.05, CELL + ": XMTF, 0.1 uA against the 2 uA clamp")
# The OTA's start-up boost joins a second tail equal to XMT from enable until its timer ends after
# the release, so gm_OTA doubles for that time. The offset is the class-AB buffer's, FB below
# VREF while VA is held, and the band is 2% of VOUT at FB.
BOOST = (2.0, "cells/ramrail_ota.sp: XBT, a second tail equal to XMT, on until C_B has charged")
HELD_OFFSET = (0.070, "start-up bench, slow-hot crossing, low-power mode at 1 mA: FB 70 mV below VREF while VA is held")
BAND_AT_FB = 0.012
# The tails' law of the cell, in pass current: XMTC (2:5 of the 1:50 copy) reaches the XMTK clamp
# at 0.25 mA, and XMTX (1:10 of the copy) adds one clamp's worth of tail for each 1 mA. The pairs'
# source resistors make g_f grow as t (1 + a)/(1 + a t) with the tail t in clamps, where a is gm R/2
# of one pair device at the clamp (30 uS against 13 kohm at tt).
KI_CLAMP_CELL = (2.5e-4, CELL + ": XMTC 2:5 of the copy, clamped by XMTK at 2 uA")
KI_PROPORTIONAL = (1e-3, CELL + ": XMTX, 1:10 of the copy, one clamp of tail a mA of pass current")
KI_DEGENERATION = (0.39, CELL + ": XMRP and XMRN, gm R/2 of a pair device at the clamp")
# The C_f input at no load. Its common-gate device XMCNL carries the summing circuit's top source and the
# copy's share there, 8.5 copy currents (one from XMSPL and eight from the light-load branch, less the half
# that XMSNL takes back), in weak inversion, so its pole is g_m / (C_f + C_XL) with g_m = I / (n U_T). This
# entry sits at the no-load pass current; the gate-path table's 0.1 mA entry would otherwise hold below it.
CF_TOP = ({"fast": 4e-6, "low_power": 1e-6}, CELL + ": XMSL, two IB units, 4 uA in fast mode and 1 uA in low-power mode")
CF_COPY_SHARE = 8.5
CF_XL = (0.3e-12, CELL + ": XL's own capacitance, the drains of XMML, XMSNL and XMIP2 with the source of XMCNL, estimated")
N_WEAK = 1.35  # weak-inversion slope factor of the sg13_hv NMOS, from the kit's 92 mV/dec at 27 C (design review, row 4)

# CLASS-AB CONTROL LOOP
# The folded mesh's class-AB loop, after de Langen and Huijsing, Section II (equations 10 to 12) and
# Section III (equations 17 and 18). The class-AB amplifier XMCNB, a pair with XMCNA on their common
# source XR, moves GP and GN apart, each held by its Miller capacitor to the still gate, its output
# device's and its sensing device's C_gg and its wiring. The minimum selector's current returns
# through r_AB = 1/g_m of XMSELD to ABG. With one output device driven hard the other's path alone
# acts (weight 1), and in the quiescent state each path has a quarter, the paper's k. The NMOS path
# passes three poles, the SENSE mirror, the SELM cascode and ABS; the PMOS path passes ABS alone.
# The mesh node is taken as an integrator, since its own pole lies near 2 MHz, far below the crossover.
AB_CELL = "cells/ramrail_buffer.sp"
AB_SIZES = {  # name: (device kind, W in um, L in um)
    "class_ab": ("nmos", 40.0, 0.45),     # XMCNB
    "output_n": ("nmos", 32.0, 0.45),     # XMON
    "output_p": ("pmos", 80.0, 0.45),     # XMOP
    "sense_n": ("nmos", 8.0, 0.45),       # XMSEN2, output NMOS over k
    "sense_p": ("pmos", 20.0, 0.45),      # XMSEN1, output PMOS over k
    "mirror": ("pmos", 20.0, 0.45),       # XMSEL2 and XMSEL1
    "reference": ("nmos", 8.0, 4.0),      # XMNREF and XMSELD
}
AB_K = 4
AB_C_M = 0.4e-12  # XCMP and XCMN, each
AB_WIRING = {"gn": 44e-15, "gp": 50e-15, "sense": 16e-15, "selm": 8e-15, "abs": 25e-15}
AB_WIRING_SOURCE = ("Magic's extraction of the buffer's layout (make extracted), wiring capacitance summed on GN, GP, "
                    "SENSE, SELM and ABS with ABG")
# A studied change, not in the cell: XMNREF and XMSELD at W 2 um and L 1 um, the same W/L, and a
# pedestal into ABS of one more reference current from copies of XMNREF's two sources, with XMSELD
# two units, so that V_ABS = V_NREF still sets the selector's current while r_AB is halved.
AB_STUDIED = {"reference": (2.0, 1.0), "pedestal": 1.0}
AB_STUDIED_SOURCE = ("doc/notes, \"Class-AB loop margin at full load\", third attempt: XMNREF and XMSELD "
                     "at W 2 um, L 1 um, and a pedestal of one reference current into ABS")
# The class-AB amplifier's systematic offset, from its drains at GP and GN, moves the selector's current
# by (1 + pedestal) (gm/ID of XMSELD) times that offset; the report gives it for 10 mV.
AB_OFFSET = 0.010
AB_COPY = 1 / 50  # XMSC, the sense copy of the pass array
AB_NREF_SHARE = 1 / 12  # XMSPX
AB_I_REF = {"fast": 3e-6, "low_power": 0.75e-6}
AB_I_REF_SOURCE = "cells/ramrail_bias.sp: I_REF, 3 uA in fast mode, a quarter in low-power mode"
AB_FULL_LOAD = {"fast": 1e-2, "low_power": 1e-3}
# Current of one mesh NMOS leg: the top source, the sense copy's share and the light-load branch,
# less the NMOS pair's drain, halved; read off the class-AB loop bench.
AB_LEG = {("fast", 0.0): 3.2e-6, ("fast", 1e-2): 99e-6, ("low_power", 0.0): 1.4e-6, ("low_power", 1e-3): 14e-6}
AB_LEG_SOURCE = "classab_loop bench at tt on the buffer's schematic, operating point of XMCNB at rest"
AB_CORNERS = ("tt", "slow", "fast")
AB_STATES = ("quiescent", "pmos driven", "nmos driven")

# KIT AND CORNERS
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = PDK / "models"
OSDI = PDK / "osdi" / "psp103.osdi"

ROOT = Path(__file__).resolve().parents[1]
PASS_CELL = ROOT / "cells" / "ramrail_pass.sp"
TABLES = ROOT / "sizing" / "tables"
REPORT = TABLES / "loop_design.md"

# corner: model section, temperature, VIN
CORNERS = {
    "tt": ("mos_tt", 27, 1.80),
    "slow": ("mos_ss", 0, 1.75),
    "fast": ("mos_ff", 100, 1.95),
    "slow_hot": ("mos_ss", 100, 1.75),
    "fast_cold": ("mos_ff", 0, 1.75),
}
NAMES = {"tt": "tt", "slow": "slow", "fast": "fast", "slow_hot": "slow-hot", "fast_cold": "fast-cold"}

# The grid is coarse because the transient interpolates with the swept gm and gds as slopes.
VG_STEP = 0.05
VOUT_START, VOUT_STOP, VOUT_STEP = 0.2, 1.7, 0.1
COLUMNS = ["vg_v", "vout_v", "id_a", "gm_s", "gds_s", "cgg_f"]

# REGULATOR
VOUT_SET = 1.2
R_DIVIDER = 240e3
DIVIDER_CURRENT = VOUT_SET / R_DIVIDER
FB_RATIO = 0.5
C_CHIP = 50e-12
C_SRAM = (0.0, 100e-12)
LOADS = {"fast": (0.0, 5e-6, 20e-6, 1e-4, 1e-3, 1e-2), "low_power": (0.0, 5e-6, 20e-6, 1e-4, 1e-3)}

# LOAD STEP
STEP_FROM, STEP_TO, STEP_RAMP = 1e-4, 1e-2, 100e-9
STEP_DELAY = 10e-9
STEP_STOP = 2e-6
STEP_SETTLE = 100e-9
TIME_STEP = 100e-12

# ARCHITECTURE NOTE FIGURES
NOTE_TYPICAL = [  # K_P, K_I, tau, droop in mV, margin at 10 mA and 50 pF, margin at no load and 150 pF
    (0, 3e7, 1e-9, 838, None, None),
    (1, 3e7, 3e-9, 246, 38, 10),
    (2, 3e7, 1e-9, 125, 46, 20),
    (2, 3e7, 3e-9, 132, 29, 20),
    (4, 3e7, 1e-9, 86, 34, 39),
]
NOTE_WORST = [  # K_P, K_I, tau, worst margin, slow-hot droop in mV
    (2, 3e7, 1e-9, 44.9, 145),
    (2, 4e7, 0.7e-9, 51.5, 128),
    (2.2, 5e7, 0.7e-9, 49.4, 111),
    (2.5, 6e7, 0.7e-9, 46.8, 95),
    (3, 3e7, 0.5e-9, 50.2, 116),
]

EFFECTS = ("cf_pole", "divider_lag", "gate_vs_load", "ki_copy", "slow_loop")
EFFECT_NAMES = {
    "cf_pole": "C_f input pole",
    "divider_lag": "divider lag",
    "gate_vs_load": "gate delay follows the load",
    "ki_copy": "K_I follows the sense copy",
    "slow_loop": "slow loop",
}


class TableError(ValueError):
    pass


# PASS DEVICE SWEEP
def pass_instances(cell=PASS_CELL):
    lines = [line.split(";")[0].strip() for line in Path(cell).read_text().splitlines()
             if re.match(r"(?i)^x\S+\s+VOUT\s+VG\s+VIN\s+VIN\s+sg13_hv_pmos\s", line)]
    if not lines:
        raise RuntimeError(f"no sg13_hv_pmos pass devices found in {cell}")
    return lines


def sweep_deck(corner, instances):
    lib, temp, vin = CORNERS[corner]
    names = [line.split()[0].lower() for line in instances]
    totals = {p: " + ".join(f"@n.{name}.nsg13_hv_pmos[{p}]" for name in names) for p in ("gm", "gds", "cgg")}
    saves = " ".join(f"@n.{name}.nsg13_hv_pmos[{p}]" for name in names for p in ("gm", "gds", "cgg"))
    return "\n".join([
        f"pass array sweep {corner}",
        f".lib {MODELS}/cornerMOShv.lib {lib}",
        f".temp {temp}",
        f"vsupply VIN 0 {vin}",
        "vgate VIN VG 0",
        f"vdrain VOUT 0 {VOUT_SET}",
        *instances,
        ".control",
        f"save i(vdrain) v(VOUT) {saves}",
        f"dc vgate 0 {vin} {VG_STEP} vdrain {VOUT_START} {VOUT_STOP} {VOUT_STEP}",
        f"let gm_total = {totals['gm']}",
        f"let gds_total = {totals['gds']}",
        f"let cgg_total = {totals['cgg']}",
        "wrdata sweep.txt v(VOUT) i(vdrain) gm_total gds_total cgg_total",
        ".endc",
        ".end",
    ]) + "\n"


def parse_sweep(text, vin):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10:
            raise TableError(f"sweep line {number} has {len(fields)} fields: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"sweep line {number} is not numeric: {line!r}") from None
        rows.append([vin - values[0], values[1], values[3], values[5], values[7], values[9]])
    if not rows:
        raise TableError("empty sweep")
    return rows


def run_sweep(corner, instances):
    vin = CORNERS[corner][2]
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
        Path(work, "run.sp").write_text(sweep_deck(corner, instances))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
        out = Path(work, "sweep.txt")
        if done.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed for {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return corner, parse_sweep(out.read_text(), vin)


def write_table(corner, rows, count):
    lib, temp, vin = CORNERS[corner]
    path = TABLES / f"hv_pass_{corner}.csv"
    with path.open("w") as handle:
        handle.write("# Generated by sizing/loop_design.py from an ngspice sweep of the pass array of "
                     "cells/ramrail_pass.sp; do not edit.\n")
        handle.write(f"# corner={corner} lib={lib} temp_c={temp} vin_v={vin:.2f} devices={count}; "
                     "id into VOUT, gm, gds and cgg summed over the array.\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in sorted(rows, key=lambda r: (round(r[0], 6), round(r[1], 6))):
            handle.write(f"{row[0]:.3f},{row[1]:.2f}," + ",".join(f"{value:.4e}" for value in row[2:]) + "\n")
    return path


def sweep_all(jobs=2):
    instances = pass_instances()
    TABLES.mkdir(exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        for corner, rows in pool.map(lambda corner: run_sweep(corner, instances), CORNERS):
            print(f"wrote {write_table(corner, rows, len(instances))}")


# PASS DEVICE TABLE
def hermite(share, low, low_slope, high, high_slope, step):
    square = share * share
    cube = square * share
    return ((2 * cube - 3 * square + 1) * low + (cube - 2 * square + share) * step * low_slope
            + (3 * square - 2 * cube) * high + (cube - square) * step * high_slope)


class PassTable:
    def __init__(self, corner, vin, vg, vout, current, gm, gds, cgg):
        if abs(vg[-1] - vin) > 1e-6:
            raise TableError(f"{corner}: VG grid does not end at VIN = {vin} V")
        self.corner = corner
        self.vin = vin
        self.vout = vout

        # Arrays run along VSG from 0, so that corners with different VIN share an index.
        self.vsg = vin - vg[::-1]
        self.log_current = np.log(current[::-1])
        self.slope_vsg = gm[::-1] / current[::-1]
        self.slope_vout = -gds[::-1] / current[::-1]
        self.log_gm = np.log(gm[::-1])
        self.log_gds = np.log(gds[::-1])
        self.cgg = cgg[::-1]
        self.column = int(np.argmin(np.abs(vout - VOUT_SET)))
        if abs(vout[self.column] - VOUT_SET) > 1e-6:
            raise TableError(f"{corner}: no sweep column at VOUT = {VOUT_SET} V")

    def copy_current(self, vg):
        x = np.clip((self.vin - np.asarray(vg, float)) / VG_STEP, 0, len(self.vsg) - 1)
        i = np.minimum(x.astype(int), len(self.vsg) - 2)
        column = self.column
        return np.exp(hermite(x - i, self.log_current[i, column], self.slope_vsg[i, column],
                              self.log_current[i + 1, column], self.slope_vsg[i + 1, column], VG_STEP))

    def gate_for(self, current):
        low, high = self.vin - self.vsg[-1], self.vin
        if not self.copy_current(high) < current < self.copy_current(low):
            raise TableError(f"{self.corner}: {current:.3g} A is outside the swept range at VOUT = {VOUT_SET} V")
        for _ in range(60):
            middle = (low + high) / 2
            if self.copy_current(middle) > current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def operating_point(self, current):
        vg = self.gate_for(current)
        vsg = self.vin - vg
        column = self.column
        return {
            "vg": vg,
            "gm": float(np.exp(np.interp(vsg, self.vsg, self.log_gm[:, column]))),
            "gds": float(np.exp(np.interp(vsg, self.vsg, self.log_gds[:, column]))),
            "cgg": float(np.interp(vsg, self.vsg, self.cgg[:, column])),
        }


def load_table(path, corner):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing; run sizing/loop_design.py --sweep")
    lines = path.read_text().splitlines()
    settings = {}
    header_at = None
    for number, line in enumerate(lines):
        if line.startswith("#"):
            settings.update(re.findall(r"(\w+)=([^\s;]+)", line))
            continue
        header_at = number
        break
    if header_at is None or lines[header_at].split(",") != COLUMNS:
        raise TableError(f"{path}: header line is not {','.join(COLUMNS)}")
    lib, temp, vin = CORNERS[corner]
    expected = {"corner": corner, "lib": lib, "temp_c": str(temp), "vin_v": f"{vin:.2f}"}
    for key, value in expected.items():
        if settings.get(key) != value:
            raise TableError(f"{path}: {key} is {settings.get(key)!r}, expected {value!r}")

    data = []
    for number, line in enumerate(lines[header_at + 1:], header_at + 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not numeric: {line!r}") from None
    data = np.array(data)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: empty or not finite")

    vg = np.unique(data[:, 0])
    vout = np.unique(data[:, 1])
    if len(vg) < 3 or len(vout) < 3 or len(data) != len(vg) * len(vout):
        raise TableError(f"{path}: the sweep is not a full grid of VG and VOUT")
    grid = data[np.lexsort((data[:, 1], data[:, 0]))].reshape(len(vg), len(vout), len(COLUMNS))
    if not (np.allclose(grid[:, :, 0], vg[:, None]) and np.allclose(grid[:, :, 1], vout[None, :])):
        raise TableError(f"{path}: the sweep is not a full grid of VG and VOUT")
    if not (np.allclose(np.diff(vg), VG_STEP) and np.allclose(np.diff(vout), VOUT_STEP)):
        raise TableError(f"{path}: grid steps are not {VG_STEP} V and {VOUT_STEP} V")
    if np.any(grid[:, :, 2:] <= 0):
        raise TableError(f"{path}: a current, gm, gds or cgg is not positive")
    if np.any(np.diff(grid[:, :, 2], axis=0) >= 0):
        raise TableError(f"{path}: the current does not fall as VG rises")
    return PassTable(corner, vin, vg, vout, *(grid[:, :, k] for k in range(2, 6)))


def load_tables():
    return {corner: load_table(TABLES / f"hv_pass_{corner}.csv", corner) for corner in CORNERS}


class PassLanes:
    def __init__(self, tables):
        unique = list(dict.fromkeys(tables))
        index = np.array([unique.index(table) for table in tables])
        vout = unique[0].vout
        for table in unique:
            if not np.allclose(table.vout, vout):
                raise TableError("corner tables have different VOUT grids")
        size = max(len(table.vsg) for table in unique)
        stacked = np.full((4, len(unique), size, len(vout)), np.nan)
        top = np.zeros(len(unique))
        for k, table in enumerate(unique):
            count = len(table.vsg)
            stacked[:, k, :count] = table.log_current, table.slope_vsg, table.slope_vout, table.cgg
            top[k] = count - 1
        self.log_current, self.slope_vsg, self.slope_vout, self.cgg = (array.ravel() for array in stacked)
        self.base = index * size * len(vout)
        self.width = len(vout)
        self.top = top[index]
        self.vin = np.array([table.vin for table in tables])
        self.vg_low = self.vin - VG_STEP * self.top
        self.vout = vout
        self.column = unique[0].column

    def currents(self, vg, vout):
        x = np.minimum(np.maximum((self.vin - vg) * (1 / VG_STEP), 0.0), self.top)
        i = np.minimum(x.astype(int), self.top - 1).astype(int)
        share_x = x - i
        y = (vout - self.vout[0]) * (1 / VOUT_STEP)
        if y.min() < 0 or y.max() > self.width - 1:
            raise TableError(f"VOUT left the swept range {self.vout[0]} to {self.vout[-1]} V")
        j = np.minimum(y.astype(int), self.width - 2)
        share_y = y - j
        below = self.base + i * self.width
        above = below + self.width

        def along_vsg(column):
            return hermite(share_x, self.log_current[below + column], self.slope_vsg[below + column],
                           self.log_current[above + column], self.slope_vsg[above + column], VG_STEP)

        def linear(array, column):
            return array[below + column] * (1 - share_x) + array[above + column] * share_x

        current = hermite(share_y, along_vsg(j), linear(self.slope_vout, j),
                          along_vsg(j + 1), linear(self.slope_vout, j + 1), VOUT_STEP)
        cgg = linear(self.cgg, j) * (1 - share_y) + linear(self.cgg, j + 1) * share_y
        return np.exp(current), np.exp(along_vsg(self.column)), cgg

    def copy_current(self, vg):
        return self.currents(vg, np.full(len(self.vin), self.vout[self.column]))[1]


# LOOP SETTINGS
@dataclass(frozen=True)
class Loop:
    k_p: float
    k_i: float
    gate: object                    # time constant in s, or {pass current: time constant}
    cf_input: object = 0.0          # the same, on the proportional path alone; 0 when off
    divider_lag: float = 0.0
    ki_floor: float = 1.0           # 1 keeps K_I constant
    ki_clamp: float = 1e-4 + DIVIDER_CURRENT  # pass current at which the clamped tail saturates
    ki_proportional: float = 0.0    # pass current that adds one clamp of unclamped tail; 0 when off
    ki_degeneration: float = 0.0    # gm R/2 of a pair device at the clamp; 0 without source resistors
    slow_rate: float = 0.0          # gm_OTA / C_A in rad/s; 0 when off
    gate_capacitance: bool = False  # gate pole follows C_gg during a transient


def pole_at(poles, current):
    if not isinstance(poles, dict):
        return float(poles)
    currents = sorted(poles)
    return float(math.exp(np.interp(math.log(current), np.log(currents), np.log([poles[c] for c in currents]))))


def figures_of(corner):
    return {name: value for name, (value, _) in CELL_FIGURES[corner].items()}


def cf_input_no_load(corner, mode="fast", top=None):
    """Time constant of the C_f input at no load: (C_f + C_XL) n U_T / I of XMCNL."""
    top = CF_TOP[0][mode] if top is None else top
    current = top + CF_COPY_SHARE * DIVIDER_CURRENT * AB_COPY
    if current <= 0:
        raise ValueError("the C_f input carries no current at no load")
    thermal = 8.617e-5 * (CORNERS[corner][1] + 273.15)
    return (figures_of(corner)["c_f"] + CF_XL[0]) * N_WEAK * thermal / current


def cell_loop(corner, mode="fast", effects=EFFECTS):
    unknown = set(effects) - set(EFFECTS)
    if unknown:
        raise ValueError(f"unknown effects {sorted(unknown)}")
    figures = figures_of(corner)
    points = figures["gate_fast" if mode == "fast" else "gate_low_power"]
    output = {current: pair[0] for current, pair in points.items()}
    cf_input = {current: pair[1] for current, pair in points.items()}
    if "gate_vs_load" in effects:
        output[DIVIDER_CURRENT] = output[min(points)]
        cf_input[DIVIDER_CURRENT] = cf_input_no_load(corner, mode)

    # Without the load dependence the poles stay at their heaviest-load values, as in the ideal study.
    if "gate_vs_load" not in effects:
        output, cf_input = output[max(points)], cf_input[max(points)]
    if "cf_pole" not in effects:
        if isinstance(output, dict):
            output = {current: output[current] + cf_input[current] for current in output}
        else:
            output = output + cf_input
        cf_input = 0.0
    return Loop(
        k_p=figures["c_f"] / figures["c_m"],
        k_i=figures["g_f"] * FB_RATIO / figures["c_m"],
        gate=output,
        cf_input=cf_input,
        divider_lag=figures["divider_lag"] if "divider_lag" in effects else 0.0,
        ki_floor=KI_FLOOR[0] if "ki_copy" in effects else 1.0,
        ki_clamp=KI_CLAMP_CELL[0],
        ki_proportional=KI_PROPORTIONAL[0] if "ki_copy" in effects else 0.0,
        ki_degeneration=KI_DEGENERATION[0] if "ki_copy" in effects else 0.0,
        slow_rate=figures["gm_ota"] / figures["c_a"] if "slow_loop" in effects else 0.0,
    )


# Ideal controller: its pole is its output resistance against the pass gate. The time constant is tau at the
# operating point of each analysis, so margins use tau itself, and in the load step it follows C_gg from the
# settled 0.1 mA state. The report gives the droop with a constant pole beside it.
def ideal(k_p, k_i, tau, clamped=False):
    return Loop(k_p=k_p, k_i=k_i, gate=tau, ki_floor=KI_FLOOR[0] if clamped else 1.0, gate_capacitance=True)


def tail_scale(current, floor, clamp, proportional, degeneration):
    """K_I over its value at the clamp: the tail in clamps, through the source resistors.
    Each argument may be an array of lanes; a proportional current of 0 leaves that part out."""
    tail = np.minimum(1.0, np.maximum(floor, current / clamp))
    tail = tail + np.where(proportional > 0, current / np.where(proportional > 0, proportional, 1.0), 0.0)
    return tail * (1 + degeneration) / (1 + degeneration * tail)


def ki_scale(loop, pass_current):
    return float(tail_scale(pass_current, loop.ki_floor, loop.ki_clamp, loop.ki_proportional, loop.ki_degeneration))


# SMALL-SIGNAL LOOP
OMEGA = np.logspace(1, 12, 2201)


def loop_gains(loop, gm, gds, c_load, pass_current, omega=OMEGA):
    s = 1j * omega
    plant = gm / (s * c_load + gds + 1 / R_DIVIDER) / (1 + s * pole_at(loop.gate, pass_current))
    proportional = loop.k_p / (1 + s * pole_at(loop.cf_input, pass_current))
    integral = loop.k_i * ki_scale(loop, pass_current) / s / (1 + s * loop.divider_lag)
    fast = plant * (proportional + integral)
    if loop.slow_rate == 0:
        return {"gate": (fast, 1)}

    # The loop at the gate factors into the fast and slow loops, and the break at VA reads the slow one.
    slow = loop.slow_rate / s
    return {
        "gate": (plant * (proportional + integral * (1 + slow)), 2),
        "VA": (slow * plant * integral / (1 + fast), 1),
    }


def phase_margin(omega, gain, integrators):
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += 360 * np.round((-90 * integrators - phase[0]) / 360)
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if len(crossings) == 0:
        raise ValueError("the loop gain never crosses 0 dB in the frequency range")
    found = []
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_omega = math.log(omega[k]) + share * math.log(omega[k + 1] / omega[k])
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), math.exp(log_omega)))
    return min(found)


def margins(loop, table, loads, c_loads):
    results = []
    for load in loads:
        current = load + DIVIDER_CURRENT
        point = table.operating_point(current)
        for c_load in c_loads:
            for probe, (gain, integrators) in loop_gains(loop, point["gm"], point["gds"], c_load, current).items():
                margin, crossover = phase_margin(OMEGA, gain, integrators)
                results.append({"margin": margin, "crossover": crossover, "load": load, "c_load": c_load,
                                "probe": probe, "corner": table.corner})
    return results


def worst_margin(results):
    if not results:
        raise ValueError("no margins to choose from")
    return min(results, key=lambda result: result["margin"])


def worst_droop(results):
    if not results:
        raise ValueError("no droops to choose from")
    return max(results, key=lambda result: result["droop"])


# LOAD-STEP TRANSIENT
def load_current(t):
    return STEP_FROM + (STEP_TO - STEP_FROM) * min(1.0, max(0.0, (t - STEP_DELAY) / STEP_RAMP))


def settled_gate(device, current):
    low, high = device.vg_low.copy(), device.vin.copy()
    for _ in range(60):
        middle = (low + high) / 2
        above = device.copy_current(middle) > current
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def _pole_table(loops, attribute):
    keys = {1e-4, 1e-2}
    for loop in loops:
        poles = getattr(loop, attribute)
        keys |= set(poles) if isinstance(poles, dict) else set()
    keys = sorted(keys)
    values = np.array([[pole_at(getattr(loop, attribute), key) for key in keys] for loop in loops])
    return np.log10(keys), np.log(np.maximum(values, 1e-30)), values[:, 0] > 0


def transient(device, loops, c_load, stop=STEP_STOP, step=TIME_STEP, load=load_current,
              ramp_end=STEP_DELAY + STEP_RAMP, settle=STEP_SETTLE):
    lanes = len(loops)
    rows = np.arange(lanes)
    c_load = np.broadcast_to(np.asarray(c_load, float), (lanes,))
    k_p = np.array([loop.k_p for loop in loops])
    k_i = np.array([loop.k_i for loop in loops])
    tails = [np.array([getattr(loop, name) for loop in loops])
             for name in ("ki_floor", "ki_clamp", "ki_proportional", "ki_degeneration")]
    lag = np.array([loop.divider_lag for loop in loops])
    lag_on = lag > 0
    lag_rate = np.where(lag_on, 1 / np.where(lag_on, lag, 1.0), 0.0)
    slow = np.array([loop.slow_rate for loop in loops])
    follows_cgg = np.array([loop.gate_capacitance for loop in loops])
    keys, gate_values, _ = _pole_table(loops, "gate")
    cf_keys, cf_values, cf_on = _pole_table(loops, "cf_input")
    vin, vg_low = device.vin, device.vg_low

    # settled start
    gate = settled_gate(device, load(0.0) + DIVIDER_CURRENT)
    start = np.full(lanes, VOUT_SET)
    cgg_start = device.currents(gate, start)[2]
    state = np.array([start, gate, gate, np.zeros(lanes), start, start])

    def poles(log_keys, log_values, current):
        position = np.interp(np.log10(current), log_keys, np.arange(len(log_keys)))
        low = np.minimum(position.astype(int), len(log_keys) - 2)
        share = position - low
        return np.exp(log_values[rows, low] * (1 - share) + log_values[rows, low + 1] * share)

    def rates(t, state):
        vout, vg, integral, proportional, fb, setpoint = state
        vg = np.minimum(np.maximum(vg, vg_low), vin)
        current, copy, cgg = device.currents(vg, vout)
        error = vout - VOUT_SET
        tau_gate = poles(keys, gate_values, copy) * np.where(follows_cgg, cgg / cgg_start, 1.0)
        tau_cf = poles(cf_keys, cf_values, copy)
        sensed = np.where(lag_on, fb, vout)
        path = np.where(cf_on, proportional, k_p * error)
        scale = tail_scale(copy, *tails)
        return np.array([
            (current - vout / R_DIVIDER - load(t)) / c_load,
            (integral + path - vg) / tau_gate,
            k_i * scale * (sensed - setpoint),
            np.where(cf_on, (k_p * error - proportional) / tau_cf, 0.0),
            (vout - fb) * lag_rate,
            slow * (VOUT_SET - sensed),
        ])

    # The run stops once every lane has passed its lowest point by the settle time.
    count = int(round(stop / step))
    times = np.arange(count + 1) * step
    vout = np.empty((count + 1, lanes))
    vg = np.empty((count + 1, lanes))
    vout[0], vg[0] = state[0], state[1]
    lowest = np.zeros(lanes, int)
    for n in range(count):
        t = times[n]
        k1 = rates(t, state)
        k2 = rates(t + step / 2, state + step / 2 * k1)
        k3 = rates(t + step / 2, state + step / 2 * k2)
        k4 = rates(t + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        state[1] = np.minimum(np.maximum(state[1], vg_low), vin)
        vout[n + 1], vg[n + 1] = state[0], state[1]
        lowest = np.where(state[0] < vout[lowest, rows], n + 1, lowest)
        if settle and t > ramp_end + settle and times[n + 1] - times[lowest.max()] > settle:
            return times[:n + 2], vout[:n + 2], vg[:n + 2]
    return times, vout, vg


def droop(times, vout, start=STEP_DELAY):
    before = vout[np.searchsorted(times, start)]
    lowest = np.argmin(vout, axis=0)
    if np.any(lowest >= len(times) - max(2, len(times) // 20)):
        raise ValueError("VOUT is still falling at the end of the run")
    return before - vout[lowest, np.arange(vout.shape[1])]


def droops(tables, runs, c_load=C_CHIP):
    device = PassLanes([tables[corner] for _, corner in runs])
    times, vout, _ = transient(device, [loop for loop, _ in runs], c_load)
    return droop(times, vout)


# STUDY
def corner_margins(loop, tables, corners, mode="fast"):
    return [result for corner in corners
            for result in margins(loop, tables[corner], LOADS[mode], [C_CHIP + c for c in C_SRAM])]


def study(tables):
    typical = [ideal(k_p, k_i, tau) for k_p, k_i, tau, *_ in NOTE_TYPICAL]
    constant = [Loop(k_p=loop.k_p, k_i=loop.k_i, gate=loop.gate) for loop in typical]
    worst = [ideal(k_p, k_i, tau, clamped=True) for k_p, k_i, tau, *_ in NOTE_WORST]
    predicted = [cell_loop(corner) for corner in CORNERS]
    cumulative = [cell_loop("slow_hot", effects=EFFECTS[:count]) for count in range(len(EFFECTS) + 1)]
    runs = ([(loop, "tt") for loop in typical + constant] + [(loop, "slow_hot") for loop in worst]
            + list(zip(predicted, CORNERS)) + [(loop, "slow_hot") for loop in cumulative])
    values = iter(droops(tables, runs) * 1e3)

    results = {"typical": [], "worst": [], "predicted": [], "effects": []}
    typical_droops = [next(values) for _ in typical]
    for loop, note, value in zip(typical, NOTE_TYPICAL, typical_droops):
        results["typical"].append({
            "loop": loop, "note": note, "droop": value, "constant": next(values),
            "full": margins(loop, tables["tt"], (1e-2,), (C_CHIP,))[0],
            "empty": margins(loop, tables["tt"], (0.0,), (C_CHIP + C_SRAM[1],))[0],
        })
    for loop, note in zip(worst, NOTE_WORST):
        results["worst"].append({"loop": loop, "note": note, "droop": next(values),
                                 "margin": worst_margin(corner_margins(loop, tables, CORNERS))})
    fast_droops = {corner: next(values) for corner in CORNERS}
    for corner in CORNERS:
        for mode in ("fast", "low_power"):
            loop = cell_loop(corner, mode)
            found = corner_margins(loop, tables, [corner], mode)
            gate = [result for result in found if result["probe"] == "gate"]
            results["predicted"].append({
                "corner": corner, "mode": mode, "loop": loop,
                "droop": fast_droops[corner] if mode == "fast" else None,
                "margin": worst_margin(found),
                "highest": max(gate, key=lambda result: result["crossover"]),
                "lowest": min(gate, key=lambda result: result["crossover"]),
                "slow": [result["crossover"] for result in found if result["probe"] == "VA"],
            })
    results["boost"] = []
    for corner in CORNERS:
        for mode in ("fast", "low_power"):
            loop = cell_loop(corner, mode)
            boosted = replace(loop, slow_rate=loop.slow_rate * BOOST[0])
            found = corner_margins(boosted, tables, [corner], mode)
            results["boost"].append({
                "corner": corner, "mode": mode, "margin": worst_margin(found),
                "slow": [result["crossover"] for result in found if result["probe"] == "VA"],
                "tau": 1 / loop.slow_rate, "tau_boost": 1 / boosted.slow_rate,
            })
    for count, loop in enumerate(cumulative):
        results["effects"].append({"effects": EFFECTS[:count], "droop": next(values),
                                   "margin": worst_margin(corner_margins(loop, tables, ["slow_hot"]))})
    results["classab"] = classab_study()
    return results


# CLASS-AB LOOP MODEL
def device_table(kind, corner):
    """The sizing table of one sg13_hv device at a corner: {L in um: (log ID/W, gm/ID, fT)} sorted by ID/W."""
    path = TABLES / f"hv_{kind}_{corner}.csv"
    if not path.exists():
        raise TableError(f"{path} is missing; run sizing/gmid.py")
    rows = {}
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",")
    for name in ("l_um", "id_per_w_ua_um", "gm_id_per_v", "ft_mhz"):
        if name not in header:
            raise TableError(f"{path}: no column {name}")
    index = {name: header.index(name) for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(fields[index[name]]) for name in ("l_um", "id_per_w_ua_um", "gm_id_per_v", "ft_mhz")]
        except (ValueError, IndexError):
            raise TableError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        rows.setdefault(values[0], []).append(values[1:])
    table = {}
    for length, points in rows.items():
        points = np.array(sorted(p for p in points if p[0] > 0))
        table[length] = (np.log(points[:, 0]), points[:, 1], points[:, 2])
    return table


def device_point(tables, kind, corner, width, length, current):
    """gm and C_gg of a device of width and length in um carrying current, from the sizing table."""
    table = tables[(kind, corner)]
    if length not in table:
        raise TableError(f"the {kind} table at {corner} has no L = {length} um")
    log_density, gm_id, ft = table[length]
    density = math.log(current / width * 1e6)
    if not log_density[0] <= density <= log_density[-1]:
        raise TableError(f"{current * 1e6:.3g} uA in W = {width} um is outside the {kind} table at {corner}")
    gm = float(np.interp(density, log_density, gm_id)) * current
    return gm, gm / (2 * math.pi * float(np.interp(density, log_density, ft)) * 1e6)


def classab_gain(tables, corner, mode, load, state, pedestal, omega=OMEGA, reference=None):
    """Loop gain of the class-AB loop at a pass load in a state, with pedestal times XMNREF's current into ABS;
    reference is XMNREF's (W, L) in um, the cell's by default."""
    if state not in AB_STATES:
        raise ValueError(f"unknown state {state!r}")
    copy = (load + DIVIDER_CURRENT) * AB_COPY
    selector = AB_I_REF[mode] + copy * AB_NREF_SHARE
    leg = AB_LEG[(mode, load)]

    def point(name, current, units=1):
        kind, width, length = AB_SIZES[name]
        if name == "reference" and reference is not None:
            width, length = reference
        gm, cgg = device_point(tables, kind, corner, width * units, length, current)
        return gm, cgg

    g_ab = point("class_ab", leg)[0] / 2
    gm_ref, c_ref = point("reference", selector * (1 + pedestal), 1 + pedestal)
    c_abs = c_ref + point("class_ab", leg)[1] + AB_WIRING["abs"]
    # The sensing devices carry twice the selector's current at rest and once its current at the minimum.
    sense = selector * (2 if state == "quiescent" else 1)
    gm_n, c_n = point("sense_n", sense)
    gm_p, c_p = point("sense_p", sense)
    c_gn = AB_C_M + point("output_n", sense * AB_K)[1] + c_n + AB_WIRING["gn"]
    c_gp = AB_C_M + point("output_p", sense * AB_K)[1] + c_p + AB_WIRING["gp"]
    gm_mirror, c_mirror = point("mirror", sense)
    s = 1j * omega
    abs_pole = 1 + s * c_abs / gm_ref
    path_n = gm_n / c_gn / ((1 + s * (2 * c_mirror + AB_WIRING["sense"]) / gm_mirror)
                            * (1 + s * (c_p + AB_WIRING["selm"]) / gm_p) * abs_pole)
    path_p = gm_p / c_gp / abs_pole
    weights = {"quiescent": (0.25, 0.25), "pmos driven": (1.0, 0.0), "nmos driven": (0.0, 1.0)}[state]
    return g_ab / gm_ref / s * (weights[0] * path_n + weights[1] * path_p)


def classab_offset_error(tables, corner, mode, load, pedestal, reference=None):
    """Relative change of the selector's current for AB_OFFSET of class-AB amplifier offset."""
    copy = (load + DIVIDER_CURRENT) * AB_COPY
    selector = AB_I_REF[mode] + copy * AB_NREF_SHARE
    kind, width, length = AB_SIZES["reference"]
    if reference is not None:
        width, length = reference
    gm, _ = device_point(tables, kind, corner, width * (1 + pedestal), length, selector * (1 + pedestal))
    return gm * AB_OFFSET / selector


def classab_study(corners=AB_CORNERS):
    tables = {(kind, corner): device_table(kind, corner) for kind in ("nmos", "pmos") for corner in corners}
    rows = []
    for corner in corners:
        for mode in ("fast", "low_power"):
            for load in (0.0, AB_FULL_LOAD[mode]):
                for state in AB_STATES:
                    cell = classab_gain(tables, corner, mode, load, state, 0.0)
                    studied = classab_gain(tables, corner, mode, load, state, AB_STUDIED["pedestal"],
                                           reference=AB_STUDIED["reference"])
                    rows.append({"corner": corner, "mode": mode, "load": load, "state": state,
                                 "cell": phase_margin(OMEGA, cell, 1), "studied": phase_margin(OMEGA, studied, 1),
                                 "error_cell": classab_offset_error(tables, corner, mode, load, 0.0),
                                 "error_studied": classab_offset_error(tables, corner, mode, load,
                                                                       AB_STUDIED["pedestal"], AB_STUDIED["reference"])})
    return rows


# REPORT
def load_name(load):
    if load == 0:
        return "no load"
    if load >= 1e-4:
        return f"{load * 1e3:g} mA"
    return f"{load * 1e6:g} uA"


def where(result):
    return (f"{NAMES[result['corner']]}, {load_name(result['load'])}, {result['c_load'] * 1e12:.0f} pF, "
            f"{result['probe']}")


def hertz(omega):
    frequency = omega / (2 * math.pi)
    return f"{frequency / 1e6:.3g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:.3g} kHz"


def crossing(result):
    return f"{hertz(result['crossover'])} ({load_name(result['load'])}, {result['c_load'] * 1e12:.0f} pF)"


def degrees(value):
    return "not given" if value is None else f"{value:g}°"


def scientific(value, digits=1):
    mantissa, exponent = f"{value:.{digits}e}".split("e")
    return f"{float(mantissa):g}e{int(exponent)}"


def deviation(rows, column):
    return max(abs(row["droop"] / row["note"][column] - 1) for row in rows) * 100


def margin_deviation(rows):
    found = [abs(row[key]["margin"] - row["note"][column]) for row in rows
             for key, column in (("full", 4), ("empty", 5)) if row["note"][column] is not None]
    return max(found)


def report(tables, results):
    lines = [
        "Generated by sizing/loop_design.py (make loop) from the ngspice sweeps in sizing/tables/hv_pass_*.csv; "
        "do not edit.",
        "",
        "# Fast-loop design",
        "",
        "The fast loop is sized on the kit's pass array (ten sg13_hv_pmos, 1000 um in all, L 0.45 um), swept in "
        "ngspice at each corner and crossing. A loop model drives the gate with a proportional gain K_P and an "
        "integral gain K_I on the error of VOUT through one pole, into 50 pF plus the SRAM capacitance and the "
        "240 kohm divider. Every figure below comes from this model, not from a schematic of the buffer.",
        "",
        "The droop is VOUT before a 0.1 to 10 mA ramp of 100 ns into 50 pF less its minimum, from the settled "
        "state at 0.1 mA. A margin is 180° plus the loop phase where the loop gain crosses 0 dB, with the "
        "device's gm and gds at VOUT 1.2 V. The ideal controller's pole is its output resistance against the pass "
        "gate, so its time constant is tau at the operating point of each margin and follows C_gg during the "
        "ramp.",
        "",
        "## Pass device at VOUT 1.2 V",
        "",
        "| corner | VIN (V) | VG at no load, 0.1, 1, 10 mA (V) | gm at no load, 0.1, 1, 10 mA (mS) "
        "| gds at 10 mA (mS) | C_gg at 0.1, 10 mA (pF) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, table in tables.items():
        points = [table.operating_point(load + DIVIDER_CURRENT) for load in (0.0, 1e-4, 1e-3, 1e-2)]
        lines.append(f"| {NAMES[corner]} | {table.vin:.2f} | " + ", ".join(f"{p['vg']:.3f}" for p in points)
                     + " | " + ", ".join(f"{p['gm'] * 1e3:.3g}" for p in points)
                     + f" | {points[-1]['gds'] * 1e3:.2f} | {points[1]['cgg'] * 1e12:.2f}, "
                     f"{points[-1]['cgg'] * 1e12:.2f} |")

    lines += [
        "",
        "## Ideal controller at the typical corner",
        "",
        "K_I is constant. The note columns give the ideal-controller study of Ramrail regulator: architecture "
        "(Loop design), and the constant-pole column gives the droop with the pole held at tau throughout. "
        f"Every droop lands within {deviation(results['typical'], 3):.1f}% of the note, and every margin within "
        f"{margin_deviation(results['typical']):.1f}°.",
        "",
        "| K_P | K_I (1/s) | tau (ns) | droop (mV) | note | constant pole (mV) | margin at 10 mA, 50 pF | note "
        "| margin at no load, 150 pF | note |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["typical"]:
        loop, note = row["loop"], row["note"]
        lines.append(f"| {loop.k_p:g} | {scientific(loop.k_i)} | {loop.gate * 1e9:g} | {row['droop']:.0f} | {note[3]} "
                     f"| {row['constant']:.0f} | {row['full']['margin']:.1f}° | {degrees(note[4])} "
                     f"| {row['empty']['margin']:.1f}° | {degrees(note[5])} |")

    lines += [
        "",
        "## Ideal controller over the corners",
        "",
        "The worst margin is taken over no load, 5 uA, 20 uA, 0.1, 1 and 10 mA with 50 and 150 pF at the three "
        "corners and both crossings. K_I follows the pass current, clamped at its 0.1 mA value and floored at "
        f"{KI_FLOOR[0]:.0%} of it. The droop is taken at the slow-hot crossing, and every droop lands within "
        f"{deviation(results['worst'], 4):.1f}% of the note.",
        "",
        "| K_P | K_I (1/s) | tau (ns) | worst margin | note | where | droop, slow-hot (mV) | note |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in results["worst"]:
        loop, note, worst = row["loop"], row["note"], row["margin"]
        lines.append(f"| {loop.k_p:g} | {scientific(loop.k_i)} | {loop.gate * 1e9:g} | {worst['margin']:.1f}° "
                     f"| {note[3]}° | {where(worst)} | {row['droop']:.0f} | {note[4]} |")

    lowest_row = min(results["predicted"], key=lambda row: row["margin"]["margin"])
    lowest, lowest_mode = lowest_row["margin"], lowest_row["mode"].replace("_", "-") + " mode"
    highest = worst_droop([row for row in results["predicted"] if row["droop"] is not None])
    lines += [
        "",
        "## Prediction from the cell figures",
        "",
        "Every effect is on: the C_f input's pole, the divider's lag on the integral path, the gate-path delay "
        "and K_I following the sense copy's current (the cell's tails: clamped part, floor and unclamped part, "
        "through the pairs' source resistors), and the slow loop. The worst "
        "margin is taken over the loads of the mode with 50 and 150 pF, with the loop broken at the pass gate "
        "and at VA. Low-power mode has no droop row. "
        f"The lowest margin is {lowest['margin']:.1f}° ({where(lowest)}, {lowest_mode}), and the largest droop "
        f"is {highest['droop']:.0f} mV ({NAMES[highest['corner']]}).",
        "",
        "| corner | mode | K_P | K_I (1/s) | droop (mV) | worst margin | where | highest fast crossover "
        "| lowest fast crossover | slow crossover | cell figures |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["predicted"]:
        loop, worst = row["loop"], row["margin"]
        droop_text = "none" if row["droop"] is None else f"{row['droop']:.0f}"
        lines.append(
            f"| {NAMES[row['corner']]} | {row['mode'].replace('_', '-')} | {loop.k_p:g} | {scientific(loop.k_i, 2)} "
            f"| {droop_text} | {worst['margin']:.1f}° | {where(worst)} | {crossing(row['highest'])} "
            f"| {crossing(row['lowest'])} | {hertz(min(row['slow']))} to {hertz(max(row['slow']))} | {CELL_SET} |")

    removal = math.log(HELD_OFFSET[0] / BAND_AT_FB)
    lines += [
        "",
        "## Slow loop during the start-up boost",
        "",
        f"With gm_OTA times {BOOST[0]:g} ({BOOST[1]}), every other figure as above. The time to remove the "
        f"offset is ln({HELD_OFFSET[0] * 1e3:.0f} mV / {BAND_AT_FB * 1e3:.0f} mV) time constants, from an offset of "
        f"{HELD_OFFSET[0] * 1e3:.0f} mV at FB ({HELD_OFFSET[1]}) into 2% of VOUT at FB.",
        "",
        "| corner | mode | worst margin | where | slow crossover | C_A/gm_OTA (us) | with the boost (us) "
        "| offset removed in (us) | with the boost (us) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["boost"]:
        lines.append(
            f"| {NAMES[row['corner']]} | {row['mode'].replace('_', '-')} | {row['margin']['margin']:.1f}° "
            f"| {where(row['margin'])} | {hertz(min(row['slow']))} to {hertz(max(row['slow']))} "
            f"| {row['tau'] * 1e6:.1f} | {row['tau_boost'] * 1e6:.1f} | {removal * row['tau'] * 1e6:.1f} "
            f"| {removal * row['tau_boost'] * 1e6:.1f} |")

    lines += [
        "",
        "## Effects added in turn, slow-hot crossing, fast mode",
        "",
        "| effects | droop (mV) | worst margin | where | cell figures |",
        "|---|---|---|---|---|",
    ]
    for row in results["effects"]:
        names = ", ".join(EFFECT_NAMES[e] for e in row["effects"]) or "none (one pole at its 10 mA value)"
        lines.append(f"| {names} | {row['droop']:.0f} | {row['margin']['margin']:.1f}° | {where(row['margin'])} "
                     f"| {CELL_SET} |")

    lines += [
        "",
        "## Class-AB control loop",
        "",
        "The folded mesh's class-AB loop (de Langen and Huijsing, Sections II and III): the class-AB amplifier's "
        "g_AB, half of XMCNB's g_m, charges GP and GN, each held by its Miller capacitor to the still gate, its "
        "output device's and its sensing device's C_gg and its wiring, and the minimum selector's current "
        "returns through r_AB = 1/g_m of XMSELD. With one output device driven hard the other's sensing path "
        "acts alone; at rest each has a quarter. The NMOS path passes the poles of the SENSE mirror, the SELM "
        "cascode and ABS, the PMOS path that of ABS alone, each a device's g_m over the C_gg on its node. "
        "Device figures come from the sizing tables (sizing/gmid.py) at each device's current: the selector at "
        "I_REF plus a twelfth of the sense copy, and one mesh leg at the current of the leg entry below. Every "
        "C_gg is taken whole and each pole apart, so the margins read low against the bench; the crossovers "
        "are the model's main result. The driven rows drive one output device hard; the class-AB loop bench's "
        "0.3 mA drive does so at no load and in low-power mode at 1 mA, but at 10 mA in fast mode, where each "
        "output device carries about 0.17 mA at rest, it leaves both paths acting, between this table's "
        "quiescent and driven rows. The cell's columns take XMNREF and XMSELD as drawn; the studied columns take "
        f"them at W {AB_STUDIED['reference'][0]:g} um and L {AB_STUDIED['reference'][1]:g} um with XMSELD "
        f"{AB_STUDIED['pedestal'] + 1:g} units and a pedestal of {AB_STUDIED['pedestal']:g} reference current into "
        "ABS, a change studied and not kept. The last columns give the change of the selector's current, and so "
        f"of the output pair's, for {AB_OFFSET * 1e3:g} mV of class-AB amplifier offset: r_AB halved by the "
        "pedestal halves the loop gain that holds the quiescent current.",
        "",
        "| corner | mode | pass load | state | crossover, cell | margin | crossover, studied | margin "
        f"| current per {AB_OFFSET * 1e3:g} mV offset, cell | studied |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results["classab"]:
        lines.append(
            f"| {NAMES[row['corner']]} | {row['mode'].replace('_', '-')} | {load_name(row['load'])} "
            f"| {row['state']} | {hertz(row['cell'][1])} | {row['cell'][0]:.1f}° | {hertz(row['studied'][1])} "
            f"| {row['studied'][0]:.1f}° | {row['error_cell']:.0%} | {row['error_studied']:.0%} |")
    lines += ["", "Sources of the class-AB entries:", "",
              f"- {AB_CELL}: sizes of XMCNB, XMON, XMOP, XMSEN1, XMSEN2, XMSEL1, XMSEL2, XMNREF and XMSELD, k = {AB_K}, "
              f"C_M {AB_C_M * 1e12:g} pF on each gate",
              f"- {AB_STUDIED_SOURCE}",
              f"- {AB_I_REF_SOURCE}",
              "- cells/ramrail_pass.sp: XMSC, the sense copy, 1:50; cells/ramrail_buffer.sp: XMSPX, 1:12 of it",
              f"- {AB_WIRING_SOURCE}",
              f"- {AB_LEG_SOURCE}: " + ", ".join(f"{mode.replace('_', '-')} mode at {load_name(load)} "
                                                 f"{current * 1e6:g} uA" for (mode, load), current in AB_LEG.items())]

    lines += [
        "",
        f"## Cell figures ({CELL_SET})",
        "",
        "A gate-path delay is the output stage's pole plus the C_f input's pole at that pass current. At no load "
        f"the C_f input's pole comes from its bias, the top source and {CF_COPY_SHARE:g} copy currents in weak "
        "inversion, and the output stage's is held at its 0.1 mA value.",
        "",
        "| corner | C_f (pF) | C_M (pF) | g_f (uS) | K_I (1/s) | gate path, fast, at 0.1, 1, 10 mA (ns) "
        "| gate path, low power, at 0.1, 1 mA (ns) | C_f input at no load, fast, low power (ns) | divider lag (ns) | C_A (pF) "
        "| gm_OTA (uS) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        figures = figures_of(corner)
        delays = {}
        for mode, currents in (("fast", (1e-4, 1e-3, 1e-2)), ("low_power", (1e-4, 1e-3))):
            loop = cell_loop(corner, mode, ("cf_pole", "gate_vs_load"))
            delays[mode] = ", ".join(f"{(pole_at(loop.gate, c) + pole_at(loop.cf_input, c)) * 1e9:.2g}"
                                     for c in currents)
        lines.append(
            f"| {NAMES[corner]} | {figures['c_f'] * 1e12:g} | {figures['c_m'] * 1e12:g} | {figures['g_f'] * 1e6:g} "
            f"| {scientific(figures['g_f'] * FB_RATIO / figures['c_m'], 2)} | {delays['fast']} | {delays['low_power']} "
            f"| {cf_input_no_load(corner) * 1e9:.0f}, {cf_input_no_load(corner, 'low_power') * 1e9:.0f} "
            f"| {figures['divider_lag'] * 1e9:g} | {figures['c_a'] * 1e12:g} | {figures['gm_ota'] * 1e6:g} |")
    sources = sorted({source for corner in CORNERS for _, source in CELL_FIGURES[corner].values()})
    lines += ["", "Sources of the entries:", ""] + [f"- {source}" for source in sources + [KI_FLOOR[1], KI_CLAMP_CELL[1], KI_PROPORTIONAL[1], KI_DEGENERATION[1], CF_TOP[1], CF_XL[1]]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop design of the ramrail regulator: the fast and slow loops on "
                                     "the kit's pass device, and the buffer's class-AB loop.")
    parser.add_argument("--sweep", action="store_true", help="rerun the ngspice sweeps of the pass array first")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    args = parser.parse_args(argv)
    if args.sweep:
        sweep_all(args.jobs)
    tables = load_tables()
    text = report(tables, study(tables))
    REPORT.write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
