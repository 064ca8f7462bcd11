import math
import shutil

import pytest

from spice_run import CASES, ROOT, edit, run_deck

INCLUDES = ROOT / "benches" / "inc"


def run_case(tmp_path, case, edits=(), root=ROOT):
    text = edit((CASES / case).read_text(), edits, case)
    return run_deck(tmp_path / "run", case, text, root=root, timeout=120)


def edited_includes(tmp_path, name, edits):
    """A copy of the project's includes with one of them changed, as a root for sourcepath."""
    root = tmp_path / "root"
    shutil.copytree(INCLUDES, root / "benches" / "inc")
    path = root / "benches" / "inc" / name
    text = path.read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in {name}"
        text = text.replace(old, new)
    path.write_text(text)
    return root


# TIAN'S METHOD
def known_loop(gain=1000, poles=(1e3, 1e6), rout=1e3, rin=10e3):
    """Crossover in Hz, phase margin in degrees and low-frequency gain in dB of the loop in tian_loop.sp."""
    flat = gain * rin / (rin + rout)

    def magnitude(frequency):
        return flat / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
    return low, margin, 20 * math.log10(magnitude(1.0))


def loop_params(gain=1000, poles=(1e3, 1e6), rout=1e3, rin=10e3):
    third = poles[2] if len(poles) > 2 else 1e12
    return [(".param gain=1000 pole1=1k pole2=1meg pole3=1t rout=1k rin=10k",
             f".param gain={gain} pole1={poles[0]} pole2={poles[1]} pole3={third} rout={rout} rin={rin}")]


def matches(figures, expected):
    crossover, margin, gain = expected
    return (abs(figures[0] / crossover - 1) < 0.01 and abs(figures[1] - margin) < 0.5 and abs(figures[2] - gain) < 0.1)


@pytest.mark.parametrize("loop", [
    dict(),
    dict(gain=300, rout=5e3, rin=5e3),
    dict(gain=100, poles=(1e3, 200e3, 2e6)),
])
def test_tian_reads_known_loop(tmp_path, loop):
    expected = known_loop(**loop)
    figures = run_case(tmp_path, "tian_loop.sp", loop_params(**loop)).passed("crossover_hz", "pm_deg", "gain_db")
    assert matches(figures, expected), (figures, expected)


def test_tian_unstable_loop_gives_negative_margin(tmp_path):
    loop = dict(gain=3000, poles=(1e3, 20e3, 40e3))
    expected = known_loop(**loop)
    assert expected[1] < -10
    figures = run_case(tmp_path, "tian_loop.sp", loop_params(**loop)).passed("crossover_hz", "pm_deg", "gain_db")
    assert matches(figures, expected), (figures, expected)


# Each slip below must move the figures of the known loop out of tolerance. The last is the
# current-injection expression of the class-AB loop bench before its sign was corrected.
SLIPS = {
    "gain doubled": [("let loop_gain = (", "let loop_gain = 2*(")],
    "voltage term sign": [("let loop_tv = -v($loop_driven)", "let loop_tv = v($loop_driven)")],
    "current term sign": [("let loop_iy = -i($loop_probe)", "let loop_iy = i($loop_probe)")],
    "class-AB bench expression": [("let loop_iy = -i($loop_probe)\nlet loop_ti = (1 - loop_iy)/loop_iy",
                                   "let loop_ti = -(i($loop_probe) - 1)/i($loop_probe)")],
}


@pytest.mark.parametrize("slip", SLIPS)
def test_tian_known_loop_catches_slip(tmp_path, slip):
    root = edited_includes(tmp_path, "tian.inc", SLIPS[slip])
    figures = run_case(tmp_path, "tian_loop.sp", root=root).passed("crossover_hz", "pm_deg", "gain_db")
    assert not matches(figures, known_loop()), f"{slip}: {figures}"


@pytest.mark.parametrize("edit", [("set loop_input = in", "set loop_input = nonesuch"), ("set loop_probe = vinj", "set loop_probe = vnonesuch")])
def test_tian_missing_node_or_probe_fails(tmp_path, edit):
    run_case(tmp_path, "tian_loop.sp", [edit]).failed("pm_deg", "crossover_hz", "gain_db")


def test_tian_sweep_ending_above_0db_fails(tmp_path):
    run_case(tmp_path, "tian_loop.sp", [("dec 40 1 1g", "dec 40 1 100k")]).failed("pm_deg", "crossover_hz", "gain_db")


# SETTLING
def settle_case(tmp_path, node, start="5u", edits=()):
    edits = [("set settle_node = overshoot", f"set settle_node = {node}"), ("set settle_from = 5u", f"set settle_from = {start}"), *edits]
    return run_case(tmp_path, "settle_pwl.sp", edits)


@pytest.mark.parametrize("node, start, settle, overshoot", [
    ("overshoot", "5u", 10.2, 300.0),
    ("rise", "5u", 9.8, 0.0),
    ("step", "5u", 18.604, 60.0),
    ("step", "20u", 3.604, 60.0),
])
def test_settle_known_waveform(tmp_path, node, start, settle, overshoot):
    figures = settle_case(tmp_path, node, start).passed("settle_us", "overshoot_mv", "final_v")
    assert figures[0] == pytest.approx(settle, abs=0.02)
    assert figures[1] == pytest.approx(overshoot, abs=1.0)
    assert figures[2] == pytest.approx(1.2, abs=1e-3)


def test_settle_never_settling_fails(tmp_path):
    settle_case(tmp_path, "ring").failed("settle_us", "overshoot_mv", "final_v")


def test_settle_drifting_window_fails(tmp_path):
    settle_case(tmp_path, "drift").failed("settle_us", "overshoot_mv", "final_v")


def test_settle_drift_within_the_flatness_passes(tmp_path):
    (settle,) = settle_case(tmp_path, "drift", edits=[("set settle_flat_mv = 1", "set settle_flat_mv = 10")]).passed("settle_us")
    assert settle == pytest.approx(4.9, abs=0.05)


def test_settle_without_a_flatness_fails(tmp_path):
    settle_case(tmp_path, "overshoot", edits=[("set settle_flat_mv = 1\n", "")]).failed("settle_us", "overshoot_mv", "final_v")


def test_settle_missing_node_fails(tmp_path):
    settle_case(tmp_path, "nonesuch").failed("settle_us", "overshoot_mv", "final_v")


def test_settle_run_stopping_short_fails(tmp_path):
    settle_case(tmp_path, "overshoot", edits=[("set settle_stop = 40u", "set settle_stop = 50u")]).failed("settle_us", "overshoot_mv", "final_v")


def test_settle_nan_sample_fails(tmp_path):
    nan = [("tran 10n 40u", "tran 10n 40u\nlet overshoot[2000] = 1e300*1e300 - 1e300*1e300")]
    settle_case(tmp_path, "overshoot", edits=nan).failed("settle_us", "overshoot_mv", "final_v")


# WORST OF
def worst_case(tmp_path, entries, edits=()):
    return run_case(tmp_path, "worst_of.sp", [("set worst_values = ( 40.5 -12.25 )", f"set worst_values = ( {entries} )"), *edits])


@pytest.mark.parametrize("entries, lowest, highest", [
    ("40.5 -12.25", -12.25, 40.5),
    ("-12.25 40.5", -12.25, 40.5),
    ("7 3 9", 3, 9),
    ("3 9 7", 3, 9),
    ("9 3 7", 3, 9),
])
def test_worst_of_unequal_entries(tmp_path, entries, lowest, highest):
    assert worst_case(tmp_path, entries).passed("lowest", "highest") == [lowest, highest]


@pytest.mark.parametrize("entries", ["3 nan 9", "3 -NAN", "inf 3", ""])
def test_worst_of_garbled_entries_fail(tmp_path, entries):
    worst_case(tmp_path, entries).failed("lowest", "highest")


@pytest.mark.parametrize("value", ["1e300*1e300 - 1e300*1e300", "nonesuch"])
def test_figure_without_finite_value_fails(tmp_path, value):
    worst_case(tmp_path, "3 9", [("let figure_value = $worst_low", f"let figure_value = {value}")]).failed("lowest")


# BISECTION
@pytest.mark.parametrize("offset_mv", [3.1, -7.3])
def test_bisection_finds_known_offset(tmp_path, offset_mv):
    result = run_case(tmp_path, "bisect_comparator.sp", [(".param offset=3.1m", f".param offset={offset_mv}m")])
    (found,) = result.passed("offset_mv")
    assert found == pytest.approx(offset_mv, abs=0.003)


def test_bisection_missing_output_fails(tmp_path):
    run_case(tmp_path, "bisect_comparator.sp", [("set bisect_output = out_d", "set bisect_output = nonesuch")]).failed("offset_mv")


# REGULATION WINDOW
@pytest.mark.parametrize("level, bump, inside", [("1.2", "0.02", 1), ("1.2", "0.07", 0), ("1.1", "0.02", 0), ("1.3", "-0.02", 0)])
def test_band_window(tmp_path, level, bump, inside):
    result = run_case(tmp_path, "band_pwl.sp", [(".param level=1.2 bump=0.02", f".param level={level} bump={bump}")])
    assert result.figures["inside"] == inside, result.log
    assert bool(result.errors) == (not inside), result.log


def test_band_run_stopping_short_fails(tmp_path):
    result = run_case(tmp_path, "band_pwl.sp", [("set band_to = 200u", "set band_to = 250u")])
    assert result.errors and result.figures["inside"] == 0, result.log


def test_band_missing_node_fails(tmp_path):
    result = run_case(tmp_path, "band_pwl.sp", [("set band_node = rail", "set band_node = nonesuch")])
    assert result.errors and result.figures["inside"] == 0, result.log
