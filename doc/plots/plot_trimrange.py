#!/usr/bin/env python3
"""Plot VOUT against the trim code from the run logs of the trim range bench."""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^code (\d+) vout ([-+0-9.eE]+) mV$", re.M)


def read_codes(text):
    points = sorted((int(code), float(volts)) for code, volts in LINE.findall(text))
    if [code for code, _ in points] != list(range(32)):
        raise ValueError(f"the log holds codes {[code for code, _ in points]}, not 0 to 31 once each")
    return [volts for _, volts in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="CORNER=PATH of a trim range run.log")
    parser.add_argument("--out", default=str(Path(__file__).with_name("trimrange.png")))
    args = parser.parse_args()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for entry in args.logs:
        corner, path = entry.split("=", 1)
        volts = read_codes(Path(path).read_text())
        top.plot(range(32), volts, marker=".", label=corner)
        bottom.plot(range(1, 32), [b - a for a, b in zip(volts, volts[1:])], marker=".", label=corner)
    top.axhline(1200, color="grey", linewidth=0.5)
    top.set_ylabel("VOUT at 1 mA (mV)")
    top.legend()
    for limit in (2.25, 2.75):
        bottom.axhline(limit, color="red", linewidth=0.5)
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("trim code")
    figure.suptitle("Trim range, schematic, fast mode")
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
