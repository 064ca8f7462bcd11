import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "ramrail_divider.sp"


def load_script():
    spec = importlib.util.spec_from_file_location("ramrail_divider", ROOT / "cells" / "ramrail_divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def switches(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM") and "sg13_hv_nmos" in words:
            found.append((words[1], words[2], words[3]))
    return found


def selected_tap(text, code):
    asserted = {f"C{bit}_{'H' if code >> bit & 1 else 'L'}" for bit in range(5)}
    node = "FB"
    for _ in range(5):
        upstream = [drain for drain, gate, source in switches(text) if source == node and gate in asserted]
        assert len(upstream) == 1, f"code {code}: {len(upstream)} conducting switches below {node}"
        node = upstream[0]
    return node


def test_committed_netlist_matches_script():
    assert CELL.read_text() == load_script().netlist()


def test_string_is_one_unit_throughout():
    text = CELL.read_text()
    units = re.findall(r"(?m)^XR\S+ \S+ \S+ VSS (rppd .*?)\s+;", text)
    assert len(units) == 2 * 464 + 31
    assert set(units) == {"rppd w=10u l=9.35u b=0 m=1"}


def test_every_code_reaches_its_own_tap():
    text = CELL.read_text()
    assert [selected_tap(text, code) for code in range(32)] == [f"TAP{code}" for code in range(32)]


def test_taps_fall_toward_vss():
    text = CELL.read_text()
    order = ["VOUT"]
    nets = {words[1]: words[2] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("XR")}
    while order[-1] in nets:
        order.append(nets[order[-1]])
    assert order[-1] == "VSS"
    taps = [net for net in order if net.startswith("TAP")]
    assert taps == [f"TAP{code}" for code in range(32)]
