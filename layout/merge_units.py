#!/usr/bin/env python3
import re
import sys
from collections import defaultdict

# Magic extracts every finger of a drawn device as a transistor of its own, so the buffer's
# 80 devices come out as 278 and the regulator's benches run some 40% slower. Units on the
# same nets with the same model and length are one device with more fingers: they are
# written back as one instance with the summed width, finger count and junction areas and
# perimeters, the drain side's taken from whichever terminal each unit drew first. Wiring
# capacitors and every other line pass through unchanged.

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOSFETS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = {"w", "l", "ng", "ad", "as", "pd", "ps"}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    words = line.split()
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5 or nets[4] not in MOSFETS:
        return None
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{words[0]} has no {key}")
    return words[0], nets[:4], nets[4], params


def merged(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("the netlist has no subcircuit")
    groups, order, out = defaultdict(list), [], []
    for line in lines:
        found = device(line) if line[:1] in "Xx" else None
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, params = found
        key = (model, gate, body, min(drain, source), max(drain, source), number(params["l"]))
        if key not in groups:
            order.append((key, len(out)))
            out.append(None)
        swapped = (drain, source) != (key[3], key[4])
        groups[key].append((params, swapped))
    for index, (key, slot) in enumerate(order):
        model, gate, body, first, second, length = key
        total = defaultdict(float)
        fingers = 0
        extras = {tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED)) for params, _ in groups[key]}
        if len(extras) != 1:
            raise MergeError(f"units on {first} {gate} {second} differ in {sorted(extras)}")
        extra = "".join(f" {k}={v}" for k, v in next(iter(extras)))
        for params, swapped in groups[key]:
            fingers += int(params.get("ng", "1"))
            total["w"] += number(params["w"])
            for side, other in (("ad", "as"), ("pd", "ps")):
                own, far = (other, side) if swapped else (side, other)
                total[side] += number(params.get(own, "0"))
                total[other] += number(params.get(far, "0"))
        out[slot] = (f"XM{index} {first} {gate} {second} {body} {model} "
                     f"w={total['w'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={fingers} "
                     f"ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p "
                     f"pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u{extra}")
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        raise MergeError("usage: merge_units.py EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(merged(text))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MergeError, OSError) as error:
        print(f"merge_units.py: {error}", file=sys.stderr)
        sys.exit(1)
