import cmath
import math
from pathlib import Path

import pytest

from spice_run import CASES, PDK, bench_deck, edit, run_deck

STANDINS = CASES / "buffer_standins.sp"
VDD = 1.8


# RUNS
def run_bench(tmp_path, bench, standin_edits=(), **params):
    """The bench's own deck around the stand-ins, at the typical corner."""
    standins = edit(STANDINS.read_text(), standin_edits, "the stand-ins")
    header = f".lib {PDK}/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd={VDD}\n"
    deck = bench_deck(bench, standins, params=params, header=header)
    return run_deck(tmp_path / Path(bench).stem, "bench.sp", deck, kit=True, timeout=600)


# KNOWN LOOPS
# The benches sweep dec 20 from 1 kHz to 5 GHz, which ngspice spreads as 133 equal ratios,
# and read crossovers by linear interpolation, so the references use the same points.
GRID = [1e3 * 5e6 ** (step / 133) for step in range(134)]
GATE_POLE = 1 * 10e-12  # the stand-in buffer's 1 ohm into the 10 pF gate


def follower_loop(frequency, gain=1000.0, poles=(100e3, 20e6, 1e12), delay=0.0, hump=None, highpass=None):
    s = 2j * math.pi * frequency
    loop = gain * cmath.exp(-s * delay) / (1 + s * GATE_POLE)
    if highpass:
        loop *= 1j * frequency / highpass / (1 + 1j * frequency / highpass)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    if hump:
        omega = 2 * math.pi * hump[0]
        loop /= 1 + s / (omega * hump[1]) + (s / omega) ** 2
    return loop


def classab_loop(frequency, gain=30.0, poles=(1e6, 100e6)):
    loop = gain / (1 + 2j * math.pi * frequency * GATE_POLE)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop


def curves(loop):
    values = [loop(frequency) for frequency in GRID]
    gains = [20 * math.log10(abs(value)) for value in values]
    phases = [math.degrees(cmath.phase(values[0]))]
    for before, after in zip(values, values[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    shift = 360 * math.floor((90 - phases[0]) / 360)
    return gains, [phase + shift for phase in phases]


def margins(loop):
    """Every crossover's distance to the nearest odd multiple of 180 deg, the last crossover's
    plain margin, and whether the loop counts as unstable."""
    gains, phases = curves(loop)
    distances, last, turns = [], None, 0
    for index in range(len(GRID) - 1):
        gain_low, gain_high = gains[index], gains[index + 1]
        phase_low, phase_high = phases[index], phases[index + 1]
        if (gain_low > 0) != (gain_high > 0):
            phase = phase_low + gain_low / (gain_low - gain_high) * (phase_high - phase_low)
            distances.append(abs(phase - 180 - 360 * round((phase - 180) / 360)))
            if gain_low > 0:
                last = 180 + phase
        turn_low, turn_high = math.floor((phase_low + 180) / 360), math.floor((phase_high + 180) / 360)
        if turn_low != turn_high:
            target = 360 * max(turn_low, turn_high) - 180
            gain = gain_low + (target - phase_low) / (phase_high - phase_low) * (gain_high - gain_low)
            turns += (turn_high - turn_low) * (gain > 0)
    unstable = turns != 0 or (phases[0] < -135 and gains[0] > 0)
    return distances, last, unstable


def figure_margin(loop):
    distances, _, unstable = margins(loop)
    return -min(distances) if unstable else min(distances)


def pass_current(gate, scale=1e-3, at=1.0, swing=0.1):
    return scale * math.exp((at - gate) / swing)


# FOLLOWER BENCH
LEVELS = [VDD - 0.03, VDD - 0.15, VDD - 0.3, 1.4, 1.3, 1.25, 1.2, 1.15, 1.1, 1.05, 1.0, 0.95, 0.9, 0.8, 0.7, 0.65, 0.6, 0.55,
          0.5, 0.45]


def follower_gate(level, gain=1000.0, offset=0.0, middle=1.0):
    return (middle + gain * (level + offset)) / (1 + gain)


def measured_levels(full_load=10e-3, gain=1000.0):
    return [level for level in LEVELS if pass_current(follower_gate(level, gain)) <= 1.2 * full_load]


def test_follower_margin_of_two_pole_loop(tmp_path):
    run = run_bench(tmp_path, "buffer_loop.sp")
    margin, lowest, highest = run.passed("pm_deg", "gate_lowest_v", "gate_highest_v")
    expected = figure_margin(follower_loop)
    assert margin == pytest.approx(expected, abs=0.1)
    levels = measured_levels()
    assert len(levels) == 14
    assert lowest == pytest.approx(follower_gate(levels[-1]), abs=1e-4)
    assert highest == pytest.approx(follower_gate(levels[0]), abs=1e-4)
    skipped = [line for line in run.lines if line.startswith("level ") and "beyond full load" in line]
    assert len(levels) < len(LEVELS)
    assert len(skipped) == 1


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_follower_worst_level_in_either_order(tmp_path, slope):
    run = run_bench(tmp_path, "buffer_loop.sp", sb_slope=slope)
    (margin,) = run.passed("pm_deg")
    levels = measured_levels()
    expected = [figure_margin(lambda f, level=level: follower_loop(f, gain=1000 * (1 + slope * (level - 1)))) for level in levels]
    worst = expected.index(min(expected))
    assert worst == (0 if slope > 0 else len(levels) - 1)
    assert margin == pytest.approx(min(expected), abs=0.1)
    printed = [float(row["margin_deg"]) for row in run.rows("level") if "margin_deg" in row]
    assert printed == pytest.approx(expected, abs=0.1)


# A resonance lifts the loop above 0 dB again once its phase has passed -360 deg. The worst
# crossover is the first one in the first case, and in the second one that lies past -540 deg.
@pytest.mark.parametrize("delay, hump, worst", [(10e-9, (60e6, 20), 0), (15e-9, (80e6, 10), 1)])
def test_follower_margin_read_at_every_crossover(tmp_path, delay, hump, worst):
    shape = dict(gain=100.0, poles=(100e3,), delay=delay, hump=hump)
    run = run_bench(tmp_path, "buffer_loop.sp", sb_gain=100, sb_pole2="1t", sb_delay=delay, sb_hump=1, sb_hump_f=hump[0],
                    sb_hump_q=hump[1])
    (margin,) = run.passed("pm_deg")
    distances, last, unstable = margins(lambda f: follower_loop(f, **shape))
    assert len(distances) == 3 and not unstable
    assert distances.index(min(distances)) == worst
    assert last < -200
    assert margin == pytest.approx(min(distances), abs=0.2)


# The gain grows as the level falls, so this loop is stable at the top and unstable lower
# down.
def test_unstable_follower_reads_negative(tmp_path):
    gain, slope, poles = 242.3, -1.19, (100e3, 1e6, 5e6)
    run = run_bench(tmp_path, "buffer_loop.sp", sb_gain=gain, sb_slope=slope, sb_pole2=poles[1], sb_pole3=poles[2])
    # The seed transient of an unstable follower can oscillate and stop with "timestep too small",
    # which voids the run in signoff. The margin that the AC reads is checked all the same.
    others = [line for line in run.errors if "Timestep too small" not in line and "simulation(s) aborted" not in line]
    assert not others, run.log
    margin = run.figures["pm_deg"]
    expected = []
    for level in LEVELS:
        level_gain = gain * (1 + slope * (level - 1))
        if pass_current(follower_gate(level, level_gain)) <= 12e-3:
            expected.append(figure_margin(lambda f: follower_loop(f, gain=level_gain, poles=poles)))
    assert expected[0] > 0 > min(expected)
    assert margin == pytest.approx(min(expected), abs=0.2)


def test_follower_level_below_0db_is_left_out(tmp_path):
    gain, slope = 20.0, -1.25
    run = run_bench(tmp_path, "buffer_loop.sp", sb_gain=gain, sb_slope=slope)
    (margin,) = run.passed("pm_deg")
    expected, below = [], []
    for level in LEVELS:
        level_gain = gain * (1 + slope * (level - 1))
        if pass_current(follower_gate(level, level_gain)) <= 12e-3:
            if level_gain < 1:
                below.append(level)
            else:
                expected.append(figure_margin(lambda f: follower_loop(f, gain=level_gain)))
    assert below == [LEVELS[0]]
    assert [line for line in run.lines if "loop below 0 dB" in line][0].startswith(f"level {LEVELS[0]:g} ")
    assert margin == pytest.approx(min(expected), abs=0.1)


def test_follower_always_below_0db_fails(tmp_path):
    run_bench(tmp_path, "buffer_loop.sp", sb_gain=0.5).failed("pm_deg")


# An inverted gain behind a 10 Hz high pass is positive feedback at 60 dB from the bottom of
# the sweep up, with no feedback at DC to latch the operating point, and its phase passes
# no odd multiple of 180 deg above 0 dB.
def test_positive_feedback_at_low_frequency_reads_negative(tmp_path):
    shape = dict(gain=-1000.0, highpass=10.0)
    run = run_bench(tmp_path, "buffer_loop.sp", sb_gain=-1000, sb_highpass=10)
    (margin,) = run.passed("pm_deg")
    gains, phases = curves(lambda f: follower_loop(f, **shape))
    assert phases[0] < -135 and gains[0] > 0
    distances, _, unstable = margins(lambda f: follower_loop(f, **shape))
    assert unstable
    assert margin == pytest.approx(-min(distances), abs=0.2)


@pytest.mark.parametrize("offset, middle", [(0.0, 1.0), (2e-3, 1.0), (0.0, 1.2)])
def test_follower_error_is_the_largest_with_its_sign(tmp_path, offset, middle):
    run = run_bench(tmp_path, "buffer_loop.sp", sb_offset=offset, sb_mid=middle)
    (error,) = run.passed("follow_error_mv")
    errors = [1000 * (follower_gate(level, offset=offset, middle=middle) - level) for level in LEVELS
              if pass_current(follower_gate(level, offset=offset, middle=middle)) <= 12e-3]
    expected = max(errors, key=abs)
    assert error == pytest.approx(expected, abs=2e-3)
    assert abs(expected) > 0.3


def test_low_power_mode_stops_at_its_own_full_load(tmp_path):
    run = run_bench(tmp_path, "buffer_loop.sp", fast=0)
    (lowest,) = run.passed("gate_lowest_v")
    levels = measured_levels(full_load=1e-3)
    assert levels[-1] == 1.0
    assert lowest == pytest.approx(follower_gate(1.0), abs=1e-4)


def test_level_without_operating_point_fails(tmp_path):
    run = run_bench(tmp_path, "buffer_loop.sp", sb_fail=1.2)
    run.failed("pm_deg", "follow_error_mv", "gate_lowest_v")
    assert any("no operating point at the input level" in line for line in run.errors), run.log


def test_no_level_within_full_load_fails(tmp_path):
    run_bench(tmp_path, "buffer_loop.sp", sb_pass=100).failed("pm_deg", "follow_error_mv")


# CLASS-AB LOOP BENCH
@pytest.mark.parametrize("drive", [-1, 0, 1])
def test_classab_margin_of_known_loop(tmp_path, drive):
    run = run_bench(tmp_path, "classab_loop.sp", drive=drive)
    margin, gain, crossover = run.passed("pm_deg", "ab_dc_gain_db", "crossover_mhz")
    _, last, _ = margins(classab_loop)
    assert margin == pytest.approx(last, abs=0.1)
    assert gain == pytest.approx(20 * math.log10(30), abs=0.01)
    (state,) = run.rows("state")
    assert float(state["pass_ua"]) == pytest.approx(pass_current(float(state["gate"])) * 1e6, rel=1e-3)
    assert 5 <= float(state["pass_ua"]) <= 5 * math.exp(0.05 / 0.1)
    source, sink = float(state["output_pmos_ua"]), float(state["output_nmos_ua"])
    assert (source > 300, sink > 100) == (drive > 0, drive < 0)


def test_classab_loop_without_no_load_fails(tmp_path):
    run_bench(tmp_path, "classab_loop.sp", sb_pass="1e-15").failed("pm_deg", "ab_dc_gain_db")


# The full-load search halves its 0.05 V step six times and keeps the lower gate, so the pass
# current ends at most one sixty-fourth of 0.05 V of gate, on the stand-in's 0.1 V per e-fold,
# above the mode's full load.
FULL_LOAD_SPAN = math.exp(0.05 / 64 / 0.1)


@pytest.mark.parametrize("fast, full_load", [(1, 10e-3), (0, 1e-3)])
def test_classab_loop_at_full_load(tmp_path, fast, full_load):
    run = run_bench(tmp_path, "classab_loop.sp", full=1, fast=fast)
    margin, gain = run.passed("pm_deg", "ab_dc_gain_db")
    _, last, _ = margins(classab_loop)
    assert margin == pytest.approx(last, abs=0.1)
    assert gain == pytest.approx(20 * math.log10(30), abs=0.01)
    (state,) = run.rows("state")
    pass_ua = float(state["pass_ua"])
    assert pass_ua == pytest.approx(pass_current(float(state["gate"])) * 1e6, rel=1e-3)
    assert full_load * 1e6 <= pass_ua <= full_load * 1e6 * FULL_LOAD_SPAN * 1.001
    assert float(state["level"]) == pytest.approx(float(state["gate"]), abs=1e-3)


def test_classab_loop_at_full_load_driven(tmp_path):
    run = run_bench(tmp_path, "classab_loop.sp", full=1, drive=1)
    run.passed("pm_deg")
    (state,) = run.rows("state")
    assert 10e3 <= float(state["pass_ua"]) <= 10e3 * FULL_LOAD_SPAN * 1.001
    source, sink = float(state["output_pmos_ua"]), float(state["output_nmos_ua"])
    assert source > 150 and sink < source / 4


def test_classab_loop_without_full_load_fails(tmp_path):
    run = run_bench(tmp_path, "classab_loop.sp", full=1, sb_pass="1e-15")
    run.failed("pm_deg", "ab_dc_gain_db")
    assert any("never reached its load" in line for line in run.errors), run.log


# CLASS-AB BIAS BENCH
def test_classab_ratios_of_known_currents(tmp_path):
    run = run_bench(tmp_path, "classab.sp", sb_iq_slope=0, sb_iref_slope=0)
    iq, iref, ratio, minimum = run.passed("iq_ua", "iref_ua", "iq_ratio", "imin_ratio")
    assert iq == pytest.approx(30, rel=1e-3)
    assert iref == pytest.approx(3.5, rel=1e-3)
    assert ratio == pytest.approx(30 / (2 * 4 * 3.5), rel=1e-3)
    assert minimum == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("top, sourcing, sinking", [(0.3, 0.5, 0.6), (0.6, 0.3, 0.5), (0.6, 0.5, 0.3)])
def test_classab_minimum_in_every_position(tmp_path, top, sourcing, sinking):
    run = run_bench(tmp_path, "classab.sp", sb_iq_slope=0, sb_iref_slope=0, sb_top=top, sb_sourcing=sourcing, sb_sinking=sinking)
    (minimum,) = run.passed("imin_ratio")
    assert minimum == pytest.approx(0.3, rel=1e-3)


def test_classab_quiescent_interpolated_to_no_load(tmp_path):
    run = run_bench(tmp_path, "classab.sp")
    iq, iref, gate, top = run.passed("iq_ua", "iref_ua", "vg_quiescent_v", "vg_top_v")
    assert iq == pytest.approx(30, abs=0.01)
    assert iref == pytest.approx(3.5, abs=0.001)
    assert gate == pytest.approx(1.0 - 0.1 * math.log(5e-6 / 1e-3), abs=1e-3)
    assert top == pytest.approx(follower_gate(VDD), abs=1e-4)


def test_classab_without_no_load_fails(tmp_path):
    run_bench(tmp_path, "classab.sp", sb_pass="1e-15").failed("iq_ratio", "imin_ratio")


# SENSE LOOP BENCH
def sense_loop(frequency, copy, sense, resistance=1e3):
    follower = follower_loop(frequency)
    return resistance * copy / 0.1 * sense * follower / (1 + follower)


@pytest.mark.parametrize("sense", [0.25, 0.05])
def test_sense_loop_of_known_gain(tmp_path, sense):
    run = run_bench(tmp_path, "sense_loop.sp", sb_sense=sense)
    peak, low = run.passed("sense_gain_db", "sense_low_db")
    points = run.rows("load_ma")
    assert [float(point["load_ma"]) > target for point, target in zip(points, (5e-3, 0.1, 1, 10))] == [True] * 4
    peaks, lows, crossed = [], [], []
    for point in points:
        copy = float(point["copy_ua"]) * 1e-6
        assert copy == pytest.approx(float(point["load_ma"]) * 1e-3 / 50, rel=1e-3)
        gains, _ = curves(lambda f: sense_loop(f, copy, sense))
        peaks.append(max(gains))
        lows.append(gains[0])
        assert float(point["peak_db"]) == pytest.approx(peaks[-1], abs=0.02)
        assert float(point["low_db"]) == pytest.approx(lows[-1], abs=0.02)
        distances, _, _ = margins(lambda f: sense_loop(f, copy, sense))
        crossed += distances
    assert peak == pytest.approx(max(peaks), abs=0.02)
    assert low == pytest.approx(max(lows), abs=0.02)
    if crossed:
        assert run.figures["sense_pm_deg"] == pytest.approx(min(crossed), abs=0.2)
    else:
        assert "sense_pm_deg" not in run.figures
        assert any("no crossover" in line for line in run.lines)
    assert bool(crossed) == (sense > 0.1)


def test_sense_loop_without_its_loads_fails(tmp_path):
    run_bench(tmp_path, "sense_loop.sp", sb_pass="1e-12").failed("sense_gain_db", "sense_low_db")


# SUMMING BENCH
@pytest.mark.parametrize("pairs", [0.05, -0.2])
def test_summing_currents_known(tmp_path, pairs):
    run = run_bench(tmp_path, "summing.sp", sb_pairs=f"{pairs}u", sb_gain=10, sb_pole1="1g")
    names = ("offset_current_0ma_ua", "tail_floor_ua", "offset_ratio", "net_current_10ma_ua", "tail_clamp_ua", "net_ratio")
    offset, floor, offset_ratio, net, clamp, net_ratio = run.passed(*names)
    idle = float(run.rows("load")[0]["vout"]) / 2e6
    assert offset == pytest.approx(pairs + 0.1 * idle * 1e3, abs=1e-4)
    assert floor == pytest.approx(0.3 + 1.7 * idle / 1e-3, abs=1e-4)
    assert offset_ratio == pytest.approx(abs(offset) / floor, rel=1e-4)
    assert net == pytest.approx(pairs + 0.1 * (10 + idle * 1e3), abs=1e-3)
    assert clamp == pytest.approx(2.0, abs=1e-4)
    assert net_ratio == pytest.approx(abs(net) / clamp, rel=1e-4)


def test_summing_without_a_pair_device_fails(tmp_path):
    run = run_bench(tmp_path, "summing.sp", standin_edits=[("XMIP1 P1 P1", "XMIPX P1 P1")], sb_gain=10, sb_pole1="1g")
    run.failed("offset_current_0ma_ua", "net_current_10ma_ua", "net_ratio")
