#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error|fatal)\b.*$|timestep too small", re.I | re.M)
PROBE = re.compile(r"@n\.xdut\.(\w+)\.n(sg13_hv_[np]mos)\[(\w+)\]", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)

# A deck that reads a device's drain current by name, @n.xdut.NAME.nMODEL[ids], runs here
# on the cells that signoff gives it. An extracted block has its devices renumbered, split
# into parallel units and perhaps with drain and source swapped, so each such probe becomes
# the sum over every device of the block on the same drain, gate and source nets as the
# schematic's device. The PSP model gives ids in the direction of conduction, whichever
# terminal is drawn first.


class ProbeError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_devices(text, name):
    """Instances of one subcircuit as (name, nets, model), all in lower case."""
    devices, inside = [], False
    for line in joined_lines(text):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword.startswith("x"):
            nets = [w.lower() for w in words[1:] if "=" not in w]
            devices.append((keyword, nets[:-1], nets[-1]))
    raise ProbeError(f"the netlist has no complete subcircuit {name}")


def block_of(deck):
    for line in joined_lines(deck):
        words = line.split()
        if words and words[0].lower() == "xdut":
            return words[-1].lower()
    raise ProbeError("the deck has no instance xdut")


def current_expression(devices, drain, gate, source, model):
    """Drain current of a schematic device, as an ngspice expression over the matching devices."""
    terms = [f" + @n.xdut.{name}.n{model}[ids]" for name, nets, device_model in devices
             if device_model == model and len(nets) >= 3 and nets[1] == gate and {nets[0], nets[2]} == {drain, source}]
    if not terms:
        raise ProbeError(f"no {model} has drain {drain}, gate {gate} and source {source}")
    return "(0" + "".join(terms) + ")"


def rewritten(deck, netlist_text, schematic_text):
    block = block_of(deck)
    devices = subcircuit_devices(netlist_text, block)
    names = {name for name, _, _ in devices}
    schematic = {name: (nets, model) for name, nets, model in subcircuit_devices(schematic_text, block)}

    def replace(match):
        name, model, quantity = match.group(1).lower(), match.group(2).lower(), match.group(3).lower()
        if name in names:
            return match.group(0)
        if quantity != "ids":
            raise ProbeError(f"{match.group(0)} reads {quantity}, which does not add over parallel units")
        if name not in schematic:
            raise ProbeError(f"the schematic of {block} has no device {name}")
        nets, schematic_model = schematic[name]
        if schematic_model != model:
            raise ProbeError(f"{name} is a {schematic_model} in the schematic, not a {model}")
        return current_expression(devices, nets[0], nets[1], nets[2], model)

    return PROBE.sub(replace, deck)


def parameter_names(header):
    return {name.lower() for line in header.splitlines() if line.lower().startswith(".param")
            for name, _ in assignments(line[6:])}


def assignments(text):
    """name=value pairs of a .param line, a value in braces taken whole."""
    found = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)
    if re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "", text).strip():
        raise ProbeError(f"cannot read the .param line {text.strip()!r}")
    return found


def without_parameters(deck, names):
    """The deck with its own values of the parameters that signoff's header sets left out,
    since a later .param would override the header's corner or sweep value."""
    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            kept = [f"{name}={value}" for name, value in assignments(line[6:]) if name.lower() not in names]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    return "\n".join(lines) + "\n"


def runnable(deck, header, netlist):
    title, *body = deck.splitlines()
    kept = [line for line in body if not line.lower().startswith(".include cells/")]
    kept = [line.replace(".include benches/", f".include {ROOT}/benches/") for line in kept]
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n"


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise ProbeError(f"{', '.join(missing)} not set; run this through signoff")
    found = {name: Path(os.environ[name]) for name in names}
    for name, path in found.items():
        if not path.exists():
            raise ProbeError(f"{name} names {path}, which does not exist")
    return found


def main(arguments):
    if len(arguments) != 1:
        raise ProbeError("usage: probes.py DECK")
    source = ROOT / arguments[0]
    if not source.is_file():
        raise ProbeError(f"{source} is missing")
    found = settings()
    folder, netlist = found["SIGNOFF_DIR"], found["SIGNOFF_NETLIST"]
    deck = source.read_text()
    schematic = (ROOT / "cells" / f"{block_of(deck)}.sp").read_text()
    text = runnable(rewritten(deck, netlist.read_text(), schematic), found["SIGNOFF_HEADER"], netlist)

    text = without_parameters(text, parameter_names(found["SIGNOFF_HEADER"].read_text()))

    run, log = folder / source.name, folder / (source.stem + ".log")
    run.write_text(text)
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    result = log.read_text(errors="replace")
    if errors := ERROR.findall(result):
        raise ProbeError(f"ngspice: {errors[0].strip() or 'timestep too small'} (see {log})")
    if done.returncode != 0:
        raise ProbeError(f"ngspice exited with code {done.returncode} (see {log})")
    figures = FIGURE.findall(result)
    if not figures:
        raise ProbeError(f"ngspice printed no figures (see {log})")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ProbeError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
