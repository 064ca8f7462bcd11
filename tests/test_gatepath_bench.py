import math

import pytest

from spice_run import CASES, bench_deck, edit, run_deck

FAST_FIGURES = ("delay_0p1ma_ns", "delay_1ma_ns", "delay_10ma_ns", "kp_10ma", "ground_10ma_ua")
DELAYS = {1e-4: "delay_0p1ma_ns", 1e-3: "delay_1ma_ns", 1e-2: "delay_10ma_ns"}


def run_bench(tmp_path, standin_edits=(), **params):
    """The gate path bench around the ideal stand-ins, at the typical supplies."""
    cells = edit((CASES / "gatepath_standin.sp").read_text(), standin_edits, "gatepath_standin.sp")
    params = {"fast": 1, **params}
    return run_deck(tmp_path / "run", "bench.sp", bench_deck("gatepath.sp", cells, params=params))


def path_at_10mhz(load, tau=5e-9, slope=0.0, kp=1.4, highpass=100e3):
    """Delay in ns and gain of the stand-in's path: a high pass and three poles that share tau
    one half, 0.3 and 0.2, all scaled by (1 mA / load)^slope."""
    frequency = 10e6
    omega = 2 * math.pi * frequency
    poles = [share * tau * (1e-3 / load) ** slope for share in (0.5, 0.3, 0.2)]
    phase = math.atan(highpass / frequency) - sum(math.atan(omega * pole) for pole in poles)
    gain = kp / math.hypot(1, highpass / frequency)
    for pole in poles:
        gain /= math.hypot(1, omega * pole)
    return -phase / omega * 1e9, gain


# KNOWN PATHS
def test_known_delay_gain_and_ground_current(tmp_path):
    figures = run_bench(tmp_path).passed(*FAST_FIGURES)
    delay, gain = path_at_10mhz(1e-2)
    ground = 4 * 10e-6 + 50e-6 + 10e-3 / 50
    assert figures == pytest.approx([delay, delay, delay, gain, ground * 1e6], rel=1e-3)


def test_other_delay_and_gain(tmp_path):
    figures = run_bench(tmp_path, sg_tau="2n", sg_kp=2.8).passed("delay_1ma_ns", "kp_10ma")
    delay, _ = path_at_10mhz(1e-3, tau=2e-9, kp=2.8)
    _, gain = path_at_10mhz(1e-2, tau=2e-9, kp=2.8)
    assert figures == pytest.approx([delay, gain], rel=1e-3)


@pytest.mark.parametrize("slope", [0.5, -0.5], ids=["faster_with_load", "slower_with_load"])
def test_delays_follow_their_loads(tmp_path, slope):
    run = run_bench(tmp_path, sg_slope=slope)
    figures = run.passed(*DELAYS.values())
    expected = [path_at_10mhz(load, slope=slope)[0] for load in DELAYS]
    assert figures == pytest.approx(expected, rel=1e-3)
    assert (figures[0] > figures[2]) == (slope > 0)


def test_low_power_mode_prints_its_figure_alone(tmp_path):
    run = run_bench(tmp_path, fast=0, sg_slope=0.5)
    assert run.passed("delay_1ma_lp_ns") == pytest.approx([path_at_10mhz(1e-3, slope=0.5)[0]], rel=1e-3)
    assert not set(FAST_FIGURES) & set(run.figures), run.log


# BROKEN PATHS
@pytest.mark.parametrize("params", [dict(sg_kp=-1.4), dict(sg_tau="40n")], ids=["inverted", "beyond_90_deg"])
def test_path_outside_the_window_fails(tmp_path, params):
    run_bench(tmp_path, **params).failed(*DELAYS.values(), "kp_10ma")


def test_missing_node_fails(tmp_path):
    run_bench(tmp_path, standin_edits=[("rtq TQ VSS 1meg\n", "")]).failed(*FAST_FIGURES)


def test_pass_without_current_fails(tmp_path):
    run_bench(tmp_path, sg_pass_on=0).failed(*FAST_FIGURES)
