#!/usr/bin/env python3
"""Write cells/ramrail_divider.sp, the trim divider's string of rppd units and its tap tree."""
from pathlib import Path

OUT = Path(__file__).resolve().parent / "ramrail_divider.sp"

UNIT = "rppd w=10u l=9.35u b=0 m=1"
END_UNITS = 464  # R_top and R_bottom each, so FB/VOUT is 0.5 between codes 15 and 16
TAPS = 32
BITS = 5

SWITCH_W = 1.0
SWITCH_L = 0.45
DIFFUSION = 0.34

TAP_WIRE = "5f"
NODE_WIRE = "2f"
FB_WIRE = "20f"


def switch(name, drain, gate, source, reason):
    area = SWITCH_W * DIFFUSION
    perimeter = 2 * (SWITCH_W + DIFFUSION)
    return (f"{name} {drain} {gate} {source} VSS sg13_hv_nmos w={SWITCH_W:g}u l={SWITCH_L:g}u "
            f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u  ; {reason}")


def string_section(prefix, top, bottom, count, reason, inner="{prefix}{i}"):
    nodes = [top] + [inner.format(prefix=prefix, i=i) for i in range(1, count)] + [bottom]
    lines = []
    for i in range(count):
        note = reason if i == 0 else "same unit"
        lines.append(f"X{prefix}{i + 1} {nodes[i]} {nodes[i + 1]} VSS {UNIT}  ; {note}")
    return lines


def tree_node(level, index):
    if level == 0:
        return f"TAP{index}"
    if level == BITS:
        return "FB"
    return f"M{level}_{index}"


def netlist():
    ports = " ".join(["VOUT", "VSS", "FB", "FBF"] + [f"C{b}_H" for b in range(BITS)] + [f"C{b}_L" for b in range(BITS)])
    lines = ["* Written by cells/ramrail_divider.py; change the script and run it again.",
             f".subckt ramrail_divider {ports}", ""]

    lines.append("* R_TOP")
    lines += string_section("RT", "VOUT", "TAP0", END_UNITS,
                            "unit of 250 ohm, 10 um wide so both heads are 2.8% of it")
    lines.append("")

    lines.append("* TAP STRING")
    lines.append("* Code N selects TAPN, so a higher code takes a lower tap and gives a higher VOUT.")
    lines += string_section("RS", "TAP0", f"TAP{TAPS - 1}", TAPS - 1,
                            "one 2.5 mV step of VOUT at regulation", inner="TAP{i}")
    lines.append("")

    lines.append("* R_BOTTOM")
    lines += string_section("RB", f"TAP{TAPS - 1}", "VSS", END_UNITS,
                            "same unit as the taps, so corners keep every ratio")
    lines.append("")

    lines.append("* TAP TREE")
    lines.append("* FB drives only the OTA gate, so the switches carry no DC current and need no width.")
    for bit in range(BITS):
        lines.append(f"* bit {bit}")
        for index in range(TAPS >> (bit + 1)):
            out = tree_node(bit + 1, index)
            low = tree_node(bit, 2 * index)
            high = tree_node(bit, 2 * index + 1)
            first = index == 0
            lines.append(switch(f"XML{bit}_{index}", low, f"C{bit}_L", out,
                                "small gate load for the level shifter" if first else "same switch"))
            lines.append(switch(f"XMH{bit}_{index}", high, f"C{bit}_H", out, "same switch"))
    lines.append("")

    lines.append("* FAST DIVIDER")
    lines.append("* The tap string's own capacitance to substrate (about 4 pF in each half) makes FB lag")
    lines.append("* VOUT by hundreds of ns, which no end capacitor can compensate. The fast loop's")
    lines.append("* integral input therefore reads FBF, a light rhigh divider compensated by two MIM")
    lines.append("* capacitors. Its DC ratio only moves VA, which the OTA sets from FB.")
    lines.append("XFRT VOUT FBF VSS rhigh w=0.5u l=367u b=0 m=1  ; 1 Mohm, 0.6 uA, about 40 fF to substrate")
    lines.append("XFRB FBF VSS VSS rhigh w=0.5u l=367u b=0 m=1  ; matches XFRT")
    lines.append("XCFT VOUT FBF cap_cmim w=25.8u l=25.8u  ; 1.0 pF, 25 times the resistors' own capacitance")
    lines.append("XCFB FBF VSS cap_cmim w=23.4u l=23.4u  ; 0.82 pF, with the input pairs' gates makes the ratio 0.5")
    lines.append("")

    lines.append("* WIRE LOADS")
    for tap in range(TAPS):
        lines.append(f"CWT{tap} TAP{tap} VSS {TAP_WIRE}  ; estimated wire load, tap to the tree")
    for bit in range(1, BITS):
        for index in range(TAPS >> bit):
            lines.append(f"CWM{bit}_{index} M{bit}_{index} VSS {NODE_WIRE}  ; estimated wire load, inside the tree")
    lines.append(f"CWFB FB VSS {FB_WIRE}  ; estimated wire load, route to the OTA")
    lines.append(f"CWFF FBF VSS {FB_WIRE}  ; estimated wire load, route to the buffer")
    lines.append("")
    lines.append(".ends ramrail_divider")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUT.write_text(netlist())
