import math
import re

import pytest

from spice_run import BENCHES, CASES, bench_deck, edit, run_deck


def run_bench(tmp_path, bench, standin, edits=(), standin_edits=(), **params):
    """The bench's own deck with a stand-in in place of the cells, at the typical supplies."""
    cells = edit((CASES / standin).read_text(), standin_edits, standin)
    return run_deck(tmp_path / "run", "bench.sp", bench_deck(f"{bench}.sp", cells, edits, params))


# DROOP AND GROUND CURRENT
DROOP_FIGURES = ("droop_mv", "ground_ua", "quiescent_before_ua", "vout_before_mv", "vout_1us_mv", "vout_end_mv")


def droop_expected(level=1.2, droop=0.123, mid=0.25, last=0.125, iq=50e-6, ratio=0.02, step=25e-6, stop=30e-6):
    """The figures of the droop bench on the stand-in's straight-line output."""
    def vout(time):
        points = [(step, level), (step + 200e-9, level - droop), (step + 2e-6, level - mid * droop), (stop, level - last * droop)]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        raise ValueError(time)

    end = (vout(stop - 1e-6) + vout(stop)) / 2
    quiescent = iq + ratio * 0.1e-3
    ground = iq + ratio * 10e-3 - quiescent
    return [droop * 1e3, ground * 1e6, quiescent * 1e6, level * 1e3, vout(step + 1e-6) * 1e3, end * 1e3]


def test_droop_known_step(tmp_path):
    figures = run_bench(tmp_path, "droop", "droop_standin.sp").passed(*DROOP_FIGURES)
    expected = droop_expected()
    assert figures == pytest.approx(expected, abs=0.05), (figures, expected)


def test_droop_and_ground_follow_the_stand_in(tmp_path):
    run = run_bench(tmp_path, "droop", "droop_standin.sp", sa_droop="61m", sa_ratio=0.05, sa_iq="20u")
    figures = run.passed(*DROOP_FIGURES)
    expected = droop_expected(droop=0.061, ratio=0.05, iq=20e-6)
    assert figures == pytest.approx(expected, abs=0.05), (figures, expected)


@pytest.mark.parametrize("params", [dict(sa_level=1.1), dict(sa_mid=1.2, sa_last=1.5)], ids=["not_regulating", "not_recovered"])
def test_droop_without_settled_rail_or_recovery_fails(tmp_path, params):
    run_bench(tmp_path, "droop", "droop_standin.sp", **params).failed(*DROOP_FIGURES)


def test_droop_without_full_load_fails(tmp_path):
    edit = [("{t_step+100n} 10m)", "{t_step+100n} 5m)")]
    run_bench(tmp_path, "droop", "droop_standin.sp", edit).failed(*DROOP_FIGURES)


# SLOW LOOP
SLOWLOOP_FIGURES = ("tau_us", "settle_us", "code_step_mv")


@pytest.mark.parametrize("tau", [4e-6, 6e-6, 8e-6])
def test_slowloop_known_time_constant(tmp_path, tau):
    tau_us, settle_us, step_mv = run_bench(tmp_path, "slowloop", "slowloop_standin.sp", sa_tau=tau).passed(*SLOWLOOP_FIGURES)
    assert tau_us == pytest.approx(tau * 1e6, rel=0.01)
    assert settle_us == pytest.approx(tau * 1e6 * math.log(2.5 / 0.5), abs=0.05)
    assert step_mv == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("params", [
    dict(sa_level=1.1),
    dict(sa_mix=0.5),
    dict(sa_step="-2.5m"),
    dict(sa_tau="15u"),
    dict(sa_tail=5),
], ids=["not_regulating", "two_time_constants", "step_down", "too_slow_for_the_run", "still_starting"])
def test_slowloop_bad_response_fails(tmp_path, params):
    run_bench(tmp_path, "slowloop", "slowloop_standin.sp", **params).failed(*SLOWLOOP_FIGURES)


# DIVIDER LAG
def lag_names():
    return [f"{tap}_lag{share}_code{code}_ns" for code in (0, 16, 31) for tap in ("fb", "fbf") for share in (50, 90)]


def lag_expected(tau_fb=300e-9, tau_fbf=20e-9, tau_code=3e-9, edge=1e-9):
    """A one-pole tap behind a ramp of VOUT reaches a share of its change one ramp midpoint later than a step would."""
    found = []
    for code in (0, 16, 31):
        for tau in (tau_fb, tau_fbf):
            tau = tau + tau_code * code
            for share in (50, 90):
                found.append((tau * math.log(100 / (100 - share)) - edge * (share / 100 - 0.5)) * 1e9)
    return found


def test_divider_lag_known_poles(tmp_path):
    figures = run_bench(tmp_path, "divider_lag", "divider_standin.sp").passed(*lag_names())
    assert figures == pytest.approx(lag_expected(), abs=0.5), list(zip(lag_names(), figures, lag_expected()))


def test_divider_lag_other_poles(tmp_path):
    run = run_bench(tmp_path, "divider_lag", "divider_standin.sp", sa_tau_fb="150n", sa_tau_fbf="40n", sa_tau_code="2n")
    expected = lag_expected(tau_fb=150e-9, tau_fbf=40e-9, tau_code=2e-9)
    assert run.passed(*lag_names()) == pytest.approx(expected, abs=0.5)


def test_divider_lag_longer_than_the_run_fails(tmp_path):
    run_bench(tmp_path, "divider_lag", "divider_standin.sp", sa_tau_fb="1.5u").failed("fb_lag90_code0_ns", "fb_lag90_code31_ns")


def test_divider_lag_missing_tap_fails(tmp_path):
    edit = [("efbf FBF VSS FBFI VSS 1", "rfbf FBF VSS 1k")]
    run = run_bench(tmp_path, "divider_lag", "divider_standin.sp", standin_edits=edit)
    run.failed(*[name for name in lag_names() if name.startswith("fbf")])


# LOAD REGULATION
LOADREG_FIGURES = ("loadreg_mv", "vout_zero_mv", "vout_full_mv")


@pytest.mark.parametrize("rout, level", [(0.3, 1.2), (0.7, 1.19)])
def test_loadreg_known_output_resistance(tmp_path, rout, level):
    figures = run_bench(tmp_path, "loadreg", "loadreg_standin.sp", sa_rout=rout, sa_level=level).passed(*LOADREG_FIGURES)
    assert figures == pytest.approx([rout * 10, level * 1e3, (level - rout * 10e-3) * 1e3], abs=0.005)


@pytest.mark.parametrize("params", [
    dict(sa_fb_error="10m"),
    dict(sa_branch=0),
    dict(sa_creep="0.2m"),
    dict(sa_level=1.1),
], ids=["fb_away_from_vref", "bias_off", "rail_still_moving", "not_regulating"])
def test_loadreg_unsettled_state_fails(tmp_path, params):
    run_bench(tmp_path, "loadreg", "loadreg_standin.sp", **params).failed(*LOADREG_FIGURES)


# QUIESCENT CURRENT
@pytest.mark.parametrize("iq", [30e-6, 81e-6])
def test_iq_known_supply_current(tmp_path, iq):
    figures = run_bench(tmp_path, "iq", "iq_standin.sp", fast=1, sa_iq=iq).passed("iq_ua", "iq_vout_v")
    assert figures == pytest.approx([iq * 1e6, 1.2], abs=1e-3)


@pytest.mark.parametrize("params", [dict(sa_drift=0.05), dict(sa_level=1.1)], ids=["drifting", "not_regulating"])
def test_iq_unsettled_current_or_rail_fails(tmp_path, params):
    run_bench(tmp_path, "iq", "iq_standin.sp", fast=1, **params).failed("iq_ua")


# NOISE
def thermal_uvrms(ohms, low=100.0, high=100e3, celsius=27.0):
    boltzmann = 1.380649e-23
    return math.sqrt(4 * boltzmann * (celsius + 273.15) * ohms * (high - low)) * 1e6


@pytest.mark.parametrize("ohms", [1e3, 4e3])
def test_noise_known_resistor(tmp_path, ohms):
    (figure,) = run_bench(tmp_path, "noise", "noise_standin.sp", sa_rnoise=ohms).passed("vn_uvrms")
    assert figure == pytest.approx(thermal_uvrms(ohms), rel=0.01)


@pytest.mark.parametrize("params", [dict(sa_fb_error="10m"), dict(sa_branch=0), dict(sa_level=1.1)],
                         ids=["fb_away_from_vref", "bias_off", "not_regulating"])
def test_noise_unsettled_state_fails(tmp_path, params):
    run_bench(tmp_path, "noise", "noise_standin.sp", **params).failed("vn_uvrms")


def test_slowloop_small_start_up_tail_keeps_tau(tmp_path):
    step_us = float(re.search(r"t_step=(\d+)u", (BENCHES / "slowloop.sp").read_text())[1])
    tau_us, settle_us, step_mv = run_bench(tmp_path, "slowloop", "slowloop_standin.sp", sa_tail=0.5).passed(*SLOWLOOP_FIGURES)
    assert tau_us == pytest.approx(6.0, rel=0.01)
    # The bench reads the level before the step over its last 2 us, where the tail still adds its average.
    tail_before_mv = 500 * 6 / 2 * (math.exp(-(step_us - 2) / 6) - math.exp(-step_us / 6))
    assert step_mv == pytest.approx(2.5 + tail_before_mv, abs=0.01)


# LOAD STEP AND RELEASE
RELEASE_FIGURES = ("release_error_mv", "vout_before_mv", "vout_full_mv", "vout_after_mv", "vg_after_mv")


def release_expected(level=1.2, full=-0.020, after=0.007, gate=1.2, release=65e-6, stop=85.1e-6):
    """The figures of the release bench on the stand-in: the last microsecond of the run lies
    on the straight line from 0.2 V above the level to sa_after."""
    high, end = level + 0.2, level + after
    mean_after = end + (high - end) * 0.5e-6 / (stop - release - 200e-9)
    return [abs(mean_after - level) * 1e3, level * 1e3, (level + full) * 1e3, mean_after * 1e3, gate * 1e3]


def test_release_known_recovery(tmp_path):
    figures = run_bench(tmp_path, "release", "release_standin.sp").passed(*RELEASE_FIGURES)
    expected = release_expected()
    assert figures == pytest.approx(expected, abs=0.1), (figures, expected)


def test_release_below_the_level_reads_its_size(tmp_path):
    run = run_bench(tmp_path, "release", "release_standin.sp", sa_after="-9m", sa_full="35m", sa_gate=0.05)
    figures = run.passed(*RELEASE_FIGURES)
    expected = release_expected(after=-0.009, full=0.035, gate=0.05)
    assert figures == pytest.approx(expected, abs=0.1), (figures, expected)


def test_release_collapsed_rail_still_reads(tmp_path):
    # A rail lost at full load gives a figure from the recovery, as the sink cannot deliver 10 mA.
    run = run_bench(tmp_path, "release", "release_standin.sp", sa_full=-1.19, sa_after="60m")
    figures = run.passed(*RELEASE_FIGURES)
    expected = release_expected(full=-1.19, after=0.060)
    assert figures == pytest.approx(expected, abs=0.1), (figures, expected)


@pytest.mark.parametrize("params", [dict(sa_level=1.1), dict(sa_level=1.25)], ids=["low", "high"])
def test_release_without_regulating_rail_fails(tmp_path, params):
    run_bench(tmp_path, "release", "release_standin.sp", **params).failed(*RELEASE_FIGURES)


def test_release_unsettled_before_the_step_fails(tmp_path):
    edit = [("{t_en+1u} {sa_level} {t_step} {sa_level}", "{t_en+1u} {sa_level} {t_step-2u} {sa_level} {t_step} {sa_level+5m}")]
    run = run_bench(tmp_path, "release", "release_standin.sp", standin_edits=edit)
    run.failed(*RELEASE_FIGURES)


@pytest.mark.parametrize("edit", [
    ("{t_step+100n} 10m {t_release} 10m {t_release+100n} 0.1m)", "{t_step+100n} 10m {t_release} 10m {t_release+100n} 10m)"),
    ("{t_step+100n} 10m {t_release} 10m {t_release+100n} 0.1m)", "{t_step+100n} 5m {t_release} 5m {t_release+100n} 0.1m)"),
], ids=["not_released", "not_full"])
def test_release_without_the_load_cycle_fails(tmp_path, edit):
    run_bench(tmp_path, "release", "release_standin.sp", [edit]).failed(*RELEASE_FIGURES)


def test_release_without_gate_node_fails(tmp_path):
    run = run_bench(tmp_path, "release", "release_standin.sp", standin_edits=[("vgate VG VSS {sa_gate}\n", "")])
    run.failed(*RELEASE_FIGURES)


# NO LOAD AND THE FIRST LOAD
NOLOAD_FIGURES = ("noload_shift_mv", "vout_noload_mv", "vout_loaded_mv")


def test_noload_known_levels(tmp_path):
    figures = run_bench(tmp_path, "noload", "noload_standin.sp").passed(*NOLOAD_FIGURES)
    assert figures == pytest.approx([3.0, 1200.0, 1203.0], abs=0.01), figures


def test_noload_higher_at_no_load_reads_the_size(tmp_path):
    run = run_bench(tmp_path, "noload", "noload_standin.sp", sa_noload=1.207, sa_loaded=1.2)
    assert run.passed(*NOLOAD_FIGURES) == pytest.approx([7.0, 1207.0, 1200.0], abs=0.01)


def test_noload_rail_lost_at_no_load_reads_the_distance(tmp_path):
    # A rail held near an NMOS threshold at no load is flat, and the figure shows how far it is.
    run = run_bench(tmp_path, "noload", "noload_standin.sp", sa_noload=0.6, sa_loaded=1.2)
    assert run.passed(*NOLOAD_FIGURES) == pytest.approx([600.0, 600.0, 1200.0], abs=0.01)


@pytest.mark.parametrize("params", [dict(sa_drift="3m"), dict(sa_drift_loaded="-3m")], ids=["no_load", "loaded"])
def test_noload_unsettled_level_fails(tmp_path, params):
    run_bench(tmp_path, "noload", "noload_standin.sp", **params).failed(*NOLOAD_FIGURES)


@pytest.mark.parametrize("params", [dict(sa_noload=0, sa_loaded=0), dict(sa_noload=1.25, sa_loaded=1.25)], ids=["off", "high"])
def test_noload_without_regulating_rail_fails(tmp_path, params):
    run_bench(tmp_path, "noload", "noload_standin.sp", **params).failed(*NOLOAD_FIGURES)


def test_noload_without_the_load_fails(tmp_path):
    edit = [("{t_load+5u} 1m)", "{t_load+5u} 0.5m)")]
    run_bench(tmp_path, "noload", "noload_standin.sp", edit).failed(*NOLOAD_FIGURES)


def test_noload_without_the_meter_fails(tmp_path):
    edit = [("vmeter vout sink 0\n", "rmeter vout sink 1\n")]
    run_bench(tmp_path, "noload", "noload_standin.sp", edit).failed(*NOLOAD_FIGURES)
