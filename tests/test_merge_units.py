import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_units  # noqa: E402

# Two units of one PMOS, the second drawn with drain and source swapped and unequal
# junctions, a third unit of another length, a dummy and a wiring capacitor.
EXTRACTED = """\
* block, extracted by Magic
.subckt block VIN VSS A B
X0 A B VIN VIN sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 VIN B A VIN sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=1u pre_layout=0
X2 A B VIN VIN sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
Cw0 A B 1.5e-15
.ends block
"""


def test_units_become_one_device_with_summed_sizes():
    lines = merge_units.merged(EXTRACTED).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 3
    # A sorts before VIN, so the merged device has its drain on A: X0's ad and X1's as.
    assert devices[0] == ("XM0 A B VIN VIN sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=5p pd=16u ps=14u pre_layout=0")
    assert devices[1].startswith("XM1 A B VIN VIN sg13_hv_pmos w=10u l=2u ng=1 ")
    assert devices[2].startswith("XM2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ")


def test_other_lines_pass_through_in_place():
    lines = merge_units.merged(EXTRACTED).splitlines()
    assert lines[:2] == ["* block, extracted by Magic", ".subckt block VIN VSS A B"]
    assert lines[-2:] == ["Cw0 A B 1.5e-15", ".ends block"]


def test_finger_counts_add():
    text = EXTRACTED.replace("w=10u l=1u pre", "w=10u l=1u ng=2 pre")
    (first, *_) = [line for line in merge_units.merged(text).splitlines() if line.startswith("X")]
    assert " w=20u l=1u ng=4 " in first


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("as=5p", "as=5q"), "cannot read"),
    (EXTRACTED.replace("ps=12u w=10u l=1u pre_layout=0", "ps=12u w=10u l=1u pre_layout=1"), "differ"),
    (EXTRACTED.replace("w=2u l=1u", "l=1u"), "has no w"),
    ("X0 A B VIN VIN sg13_hv_pmos w=1u l=1u\n", "no subcircuit"),
], ids=["value", "extra parameter", "width", "subcircuit"])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(merge_units.MergeError, match=message):
        merge_units.merged(text)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_units.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()
