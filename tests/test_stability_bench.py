import math
import re

import pytest

from spice_run import CASES, bench_deck, edit, run_deck

STANDIN = "stability_standin.sp"
FIGURES = ("pm_gate_deg", "crossover_gate_khz", "pm_va_deg", "crossover_va_khz", "pm_deg")
UNSETTLED = "Error: the operating point is not the settled, regulating state"


def run_stability(tmp_path, standin_edits=(), **params):
    """The stability bench's own deck on the stand-in, in fast mode at full load with 100 pF."""
    cells = edit((CASES / STANDIN).read_text(), standin_edits, STANDIN)
    params = {"fast": 1, "full": 1, "csram": "100p", **params}
    return run_deck(tmp_path / "run", "bench.sp", bench_deck("stability.sp", cells, params=params))


def known_loop(gain, pole1, pole2):
    """Crossover in kHz and phase margin in degrees of the stand-in's loop,
    T(s) = 0.9 gain / ((1 + s/pole1)(1 + s/pole2)); |T| = 1 is a quadratic in f^2."""
    flat = 0.9 * gain
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - flat ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return crossover / 1e3, margin


# PHASE MARGINS
# The first pair puts the worse margin at the gate probe, the second at the VA probe.
LOOPS = {
    "gate_worse": dict(gate=(1000, 20e3, 10e6), va=(200, 500, 200e3)),
    "va_worse": dict(gate=(1000, 20e3, 40e6), va=(200, 500, 50e3)),
}


@pytest.mark.parametrize("loops", LOOPS.values(), ids=LOOPS.keys())
def test_margins_of_known_loops(tmp_path, loops):
    gate_gain, gate_pole1, gate_pole2 = loops["gate"]
    va_gain, va_pole1, va_pole2 = loops["va"]
    run = run_stability(tmp_path, sa_gate_gain=gate_gain, sa_gate_pole1=gate_pole1, sa_gate_pole2=gate_pole2,
                        sa_va_gain=va_gain, sa_va_pole1=va_pole1, sa_va_pole2=va_pole2)
    gate_pm, gate_fc, va_pm, va_fc, worst = run.passed(*FIGURES)

    gate_fc_expected, gate_pm_expected = known_loop(*loops["gate"])
    va_fc_expected, va_pm_expected = known_loop(*loops["va"])
    assert abs(gate_pm_expected - va_pm_expected) > 20
    assert gate_pm == pytest.approx(gate_pm_expected, abs=0.2)
    assert va_pm == pytest.approx(va_pm_expected, abs=0.2)
    assert gate_fc == pytest.approx(gate_fc_expected, rel=0.01)
    assert va_fc == pytest.approx(va_fc_expected, rel=0.01)
    assert worst == pytest.approx(min(gate_pm_expected, va_pm_expected), abs=0.2)


# STATE CHECK
def test_settled_state_passes_and_is_echoed(tmp_path):
    run = run_stability(tmp_path)
    run.passed(*FIGURES)
    states = [line for line in run.lines if line.startswith("state ")]
    assert len(states) == 1, run.log
    echoed = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", states[0])}
    assert echoed == pytest.approx({"vout": 1.2, "va": 0.6, "vg": 1.0}, abs=1e-6)


# Every level here sits 10 mV inside its bound, so a bound set too tight fails the run.
@pytest.mark.parametrize("params", [
    dict(sa_vout=1.16, sa_va=0.46, sa_fb_error="-10m", sa_gate_drop="30m", sa_buf_branch=0.31, sa_ab_branch=0.31,
         sa_ota_branch=0.31),
    dict(sa_vout=1.24, sa_va=0.74, sa_fb_error="10m"),
], ids=["low_edges", "high_edges"])
def test_state_just_inside_the_bounds_passes(tmp_path, params):
    run_stability(tmp_path, **params).passed(*FIGURES)


@pytest.mark.parametrize("params", [
    dict(sa_vout=1.14),
    dict(sa_vout=1.26),
    dict(sa_va=0.44),
    dict(sa_va=0.76),
    dict(sa_gate_drop=0),
    dict(sa_gate_drop="10m"),
    dict(sa_buf_branch=0),
    dict(sa_buf_branch=0.29),
    dict(sa_ab_branch=0),
    dict(sa_ab_branch=0.29),
    dict(sa_ota_branch=0),
    dict(sa_ota_branch=0.29),
    dict(sa_fb_error="30m"),
    dict(sa_fb_error="-30m"),
], ids=["vout_low", "vout_high", "va_low", "va_high", "vg_at_vin", "vg_10mv_below_vin", "ib_buf_at_vin",
        "ib_buf_290mv_below_vin", "iref_ab_at_vin", "iref_ab_290mv_below_vin", "ib_ota_at_vin", "ib_ota_290mv_below_vin",
        "fb_high", "fb_low"])
def test_unsettled_state_fails(tmp_path, params):
    run = run_stability(tmp_path, **params)
    assert UNSETTLED in run.errors, run.log


# A missing node fails the let that reads it, whose part of the check stays false, so both
# ngspice's error line, which names the node, and the deck's own line come.
@pytest.mark.parametrize("source, node", [
    ("vfb FB", "fb"),
    ("vbuf VIN IB_BUF", "ib_buf"),
    ("vab VIN IREF_AB", "iref_ab"),
    ("vota VIN IB_OTA", "ib_ota"),
])
def test_missing_inner_node_fails(tmp_path, source, node):
    run = run_stability(tmp_path, [(source, f"{source}_MOVED")])
    assert any(f"xdut.{node}" in line for line in run.errors), run.log
    assert UNSETTLED in run.errors, run.log
