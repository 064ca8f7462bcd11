import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402

# Two points of an NMOS sweep as wrdata writes them: VGS, then ids gm gds vth vdss cgg, each after its sweep value.
GOOD = ("5.000000e-01 1.000000e-06 5.000000e-01 2.000000e-05 5.000000e-01 1.000000e-07 5.000000e-01 4.000000e-01 "
        "5.000000e-01 1.000000e-01 5.000000e-01 2.000000e-14\n"
        "6.000000e-01 4.000000e-06 6.000000e-01 6.000000e-05 6.000000e-01 3.000000e-07 6.000000e-01 4.000000e-01 "
        "6.000000e-01 1.200000e-01 6.000000e-01 2.100000e-14\n")


def test_known_sweep():
    rows = gmid.parse_sweep(GOOD, 4.0)
    assert [row["vgs_v"] for row in rows] == [0.5, 0.6]
    assert rows[0]["l_um"] == 4.0
    assert rows[0]["id_per_w_ua_um"] == pytest.approx(0.1)
    assert rows[0]["gm_id_per_v"] == pytest.approx(20.0)
    assert rows[1]["gm_id_per_v"] == pytest.approx(15.0)
    assert rows[0]["gm_gds"] == pytest.approx(200.0)
    assert rows[0]["ft_mhz"] == pytest.approx(2e-5 / (2 * math.pi * 2e-14) * 1e-6)
    assert rows[1]["vdsat_v"] == pytest.approx(0.12)


@pytest.mark.parametrize("garble", [
    lambda line: line.replace("2.000000e-05", "2.0000x0e-05"),
    lambda line: line.replace("2.000000e-05", "nan"),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: line + " 1.0",
    lambda line: line.replace("5.000000e-01 2.000000e-14", "5.100000e-01 2.000000e-14"),
])
def test_garbled_line_fails(garble):
    first, second = GOOD.split("\n")[:2]
    with pytest.raises(ValueError):
        gmid.parse_sweep(f"{garble(first)}\n{second}\n", 4.0)


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        gmid.parse_sweep("\n", 4.0)


def test_cited_lengths_are_in_the_tables():
    """Every device whose comment cites a table has its own length, and any length its comment names, in that table."""
    tables = {}
    for line in (ROOT / "cells").glob("*.sp"):
        for device in re.finditer(r"(?mi)^x\S* .*sg13_hv_(nmos|pmos) .*\bl=([\d.]+)u.*;(.*\b(tt|slow|fast) table.*)$", line.read_text()):
            kind, length, comment, corner = device.groups()
            table = ROOT / "sizing" / "tables" / f"hv_{kind}_{corner}.csv"
            if table not in tables:
                tables[table] = {float(row.split(",")[0]) for row in table.read_text().split("\n")[3:] if row}
            for cited in [length, *re.findall(r"\bL ([\d.]+)u", comment)]:
                assert float(cited) in tables[table], f"{table.name} has no rows at L = {cited} um: {device[0]}"
    assert tables
