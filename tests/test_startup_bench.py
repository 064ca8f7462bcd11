import math

import pytest

from spice_run import CASES, bench_deck, edit, run_deck

STANDIN = "startup_standin.sp"
CASES_PRINTED = ("noload", "sram", "load_1ma", "load_1ma_sram", "vddd_late", "en_cycle", "mode")


def run_startup(tmp_path, standin_edits=(), **params):
    cells = edit((CASES / STANDIN).read_text(), standin_edits, STANDIN)
    return run_deck(tmp_path / "run", "bench.sp", bench_deck("startup.sp", cells, params={"fast": 1, **params}))


def rise_us(tau_us, start, final):
    """Time for a first-order step from start to enter the 2% band round final."""
    return tau_us * math.log(abs(final - start) / (0.02 * final))


def first_start_us(tau_us, level=1.3, run_us=60.0, window_us=5.0):
    """The bench's figure for the first start: its final value is the average over the last
    window of the run, which a slow start has not quite reached."""
    tail = tau_us / window_us * (math.exp(-(run_us - window_us) / tau_us) - math.exp(-run_us / tau_us))
    final = level * (1 - tail)
    return tau_us * math.log(level / (level - 0.98 * final))


# KNOWN STARTS
# Fast mode sets 1.3 V. The EN cycle holds EN low for 5 us, and the MODE change drops
# the level to 1.2 V 20 us after enable.
def test_settling_of_each_case(tmp_path):
    tau = 2.0
    names = [f"settle_{case}_us" for case in CASES_PRINTED]
    noload, sram, load, load_sram, late, cycle, mode, worst = run_startup(tmp_path).passed(*names, "settle_us")
    first = rise_us(tau, 0.0, 1.3)
    assert [noload, sram, load, load_sram, late] == pytest.approx([first] * 5, rel=0.01)
    assert cycle == pytest.approx(rise_us(tau, 1.3 * math.exp(-5 / tau), 1.3), rel=0.01)
    assert mode == pytest.approx(rise_us(tau, 1.3, 1.2), rel=0.01)
    assert worst == max(noload, sram, load, load_sram, late, cycle, mode)


def test_slow_start_is_measured_against_its_settled_value(tmp_path):
    # With a time constant of 8 us VOUT is still 3% short 28 us after enable; against the
    # settled value the start takes 8 us * ln(50), 31.3 us.
    (settle,) = run_startup(tmp_path, sa_tau="8u").passed("settle_noload_us")
    assert settle == pytest.approx(rise_us(8.0, 0.0, 1.3), rel=0.01)


def test_late_vddd_delays_the_start(tmp_path):
    # A stand-in whose level follows VDDD alone: VDDD ramps from 4 to 5 us and passes 0.6 V
    # at 4.5 us, so VOUT enters the band 4.5 us + 2 us * ln(50) after time zero, 1.5 us
    # before that counted from EN at 6 us. With VDDD on time the figure would be 2.3 us.
    edits = [("bset SET VSS v = (v(EN, VSS) > 0.6)", "bset SET VSS v = (v(VDDD, VSS) > 0.6)")]
    (late,) = run_startup(tmp_path, edits).passed("settle_vddd_late_us")
    assert late == pytest.approx(rise_us(2.0, 0.0, 1.3) - 1.5, abs=0.05)


def test_slower_start_lengthens_the_figure(tmp_path):
    (settle,) = run_startup(tmp_path, sa_tau="4u").passed("settle_noload_us")
    assert settle == pytest.approx(first_start_us(4.0), rel=0.01)
    assert settle > 1.9 * first_start_us(2.0)


def test_overshoot_of_the_mode_change(tmp_path):
    (overshoot,) = run_startup(tmp_path).passed("overshoot_mode_mv")
    assert overshoot == pytest.approx(100.0, abs=1.0)


def test_vout_without_vddd(tmp_path):
    (stray,) = run_startup(tmp_path).passed("vout_novddd_mv")
    assert abs(stray) < 1.0


# GATE AT GROUND
def test_gate_case_runs_alone(tmp_path):
    run = run_startup(tmp_path, gate_first=1)
    (settle,) = run.passed("settle_gate_low_us")
    assert settle == pytest.approx(rise_us(2.0, 0.0, 1.3), rel=0.01)
    printed = [name for name in ("settle_us", "overshoot_mv", "vout_novddd_mv", "settle_noload_us") if name in run.figures]
    assert not printed, run.log


def test_normal_run_leaves_the_gate_case_out(tmp_path):
    run = run_startup(tmp_path)
    assert "settle_gate_low_us" not in run.figures, run.log


# FAILURES
def test_start_that_does_not_settle_fails(tmp_path):
    run_startup(tmp_path, sa_tau="20u").failed("settle_noload_us", "settle_us")


def test_start_still_moving_in_the_window_fails(tmp_path):
    # With 12 us VOUT is inside 2% for the last 5 us but still rises by 5 mV there.
    run_startup(tmp_path, sa_tau="12u").failed("settle_noload_us", "settle_us")


def test_missing_output_fails(tmp_path):
    run_startup(tmp_path, [("eout VOUT VSS POLE VSS 1", "eout VOUTX VSS POLE VSS 1")]).failed("settle_us")
