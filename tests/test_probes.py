import os
import subprocess
import sys

import pytest

from spice_run import BENCHES, PDK, ROOT, run_deck

sys.path.insert(0, str(BENCHES))
import probes  # noqa: E402

# A buffer with the PMOS pair device drawn as two units, one with drain and source swapped,
# beside a dummy on the same gate and a device of the other model on the same nets.
EXTRACTED = """\
* ramrail_buffer, extracted
.subckt ramrail_buffer VIN VSS INP INN XR TP
X0 XR INP TP TP sg13_hv_pmos w=10u l=1u
X1 TP INP XR TP sg13_hv_pmos
+ w=10u l=1u
X2 TP TP TP TP sg13_hv_pmos w=1u l=1u
X3 XR INP TP VSS sg13_hv_nmos w=1u l=1u
Cw0 XR VSS 1f
.ends ramrail_buffer
"""


# NETLIST READING
def test_devices_with_continuation_lines():
    devices = probes.subcircuit_devices(EXTRACTED, "ramrail_buffer")
    assert [name for name, _, _ in devices] == ["x0", "x1", "x2", "x3"]
    assert devices[1] == ("x1", ["tp", "inp", "xr", "tp"], "sg13_hv_pmos")


def test_expression_takes_units_in_either_orientation():
    devices = probes.subcircuit_devices(EXTRACTED, "ramrail_buffer")
    expression = probes.current_expression(devices, "xr", "inp", "tp", "sg13_hv_pmos")
    assert expression == "(0 + @n.xdut.x0.nsg13_hv_pmos[ids] + @n.xdut.x1.nsg13_hv_pmos[ids])"


def test_missing_device_fails():
    devices = probes.subcircuit_devices(EXTRACTED, "ramrail_buffer")
    with pytest.raises(probes.ProbeError, match="gate inn"):
        probes.current_expression(devices, "xl", "inn", "tp", "sg13_hv_pmos")


def test_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(probes.ProbeError):
        probes.subcircuit_devices(EXTRACTED.replace(".ends ramrail_buffer\n", ""), "ramrail_buffer")
    with pytest.raises(probes.ProbeError):
        probes.subcircuit_devices(EXTRACTED, "ramrail_ota")


SCHEMATIC = """\
.subckt ramrail_buffer VIN VSS INP INN XR TP
XMIP1 XR INP TP TP sg13_hv_pmos w=20u l=1u ng=2  ; pair
.ends ramrail_buffer
"""
DECK = """probe deck
xdut vin 0 inp inn xr tp ramrail_buffer
let pmos_in = @n.xdut.xmip1.nsg13_hv_pmos[ids]
"""


# DECK REWRITING
def test_probe_of_an_extracted_device_becomes_the_sum():
    text = probes.rewritten(DECK, EXTRACTED, SCHEMATIC)
    assert "let pmos_in = (0 + @n.xdut.x0.nsg13_hv_pmos[ids] + @n.xdut.x1.nsg13_hv_pmos[ids])" in text


def test_probe_of_a_named_device_is_kept():
    assert probes.rewritten(DECK, SCHEMATIC, SCHEMATIC) == DECK


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("[ids]", "[vds]"), "does not add"),
    (DECK.replace("xmip1", "xmip9"), "no device xmip9"),
    (DECK.replace("xmip1.nsg13_hv_pmos", "xmip1.nsg13_hv_nmos"), "not a sg13_hv_nmos"),
    (DECK.replace("xdut ", "xbuf "), "no instance xdut"),
], ids=["quantity", "name", "model", "instance"])
def test_probe_that_cannot_be_mapped_fails(deck, message):
    with pytest.raises(probes.ProbeError, match=message):
        probes.rewritten(deck, EXTRACTED, SCHEMATIC)


# KNOWN ANSWER
def test_sum_equals_the_current_through_both_units(tmp_path):
    """Two units, one drawn with drain and source swapped: the sum is the current that a
    source in series with the pair's drain net measures, which catches a unit taken with
    the wrong sign."""
    devices = probes.subcircuit_devices(EXTRACTED, "ramrail_buffer")
    expression = probes.current_expression(devices, "xr", "inp", "tp", "sg13_hv_pmos")
    deck = f"""pair units
.lib {PDK}/models/cornerMOShv.lib mos_tt
.subckt ramrail_buffer VIN VSS INP INN XR TP
X0 XR INP TP TP sg13_hv_pmos w=10u l=1u
X1 TP INP XR TP sg13_hv_pmos w=10u l=1u
.ends ramrail_buffer
vtp tp 0 1.8
vinp inp 0 0.9
vxr xr_s 0 0.6
vmeter xr_s xr 0
xdut 0 0 inp 0 xr tp ramrail_buffer
.control
op
let summed = {expression}
let metered = -i(vmeter)
echo "summed = $&summed"
echo "metered = $&metered"
.endc
.end
"""
    summed, metered = run_deck(tmp_path, "pair.sp", deck, kit=True, timeout=60).passed("summed", "metered")
    assert summed > 1e-6
    assert summed == pytest.approx(metered, rel=1e-6)


def test_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "probes.py"), "benches/summing.sp"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("arguments", [[], ["benches/nodeck.sp"]], ids=["no deck", "missing deck"])
def test_without_a_deck_fails(arguments):
    done = subprocess.run([sys.executable, str(BENCHES / "probes.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("Error:")


# PARAMETERS
def test_header_parameters_leave_the_deck():
    deck = (".param fast=1 level={vdd - 0.03} rdown=1g\n.param vddd={vdd > 1.9 ? 1.32 : 1.2}\n"
            ".param carry_vg={level} carry_sa=0.05\nxdut a b ramrail_buffer\n")
    names = probes.parameter_names("* tt\n.param vdd=1.75\n.param vddd=1.08\n.param fast=0\n")
    assert names == {"vdd", "vddd", "fast"}
    assert probes.without_parameters(deck, names) == (
        ".param level={vdd - 0.03} rdown=1g\n.param carry_vg={level} carry_sa=0.05\nxdut a b ramrail_buffer\n")


def test_unreadable_parameter_line_fails():
    with pytest.raises(probes.ProbeError, match="cannot read"):
        probes.without_parameters(".param fast=1 stray\n", {"fast"})
