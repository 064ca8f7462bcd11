import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def levels(code, vddd=1.2):
    return {f"c{bit}": vddd if code >> bit & 1 else 0.0 for bit in range(5)}


# ERROR
def test_error_above_and_below_target():
    assert trim.error_mv(1.2074) == pytest.approx(7.4, abs=1e-9)
    assert trim.error_mv(1.1926) == pytest.approx(7.4, abs=1e-9)
    assert trim.error_mv(1.2) == pytest.approx(0.0, abs=1e-9)


def test_error_of_a_garbled_vout_fails():
    with pytest.raises(ValueError):
        trim.error_mv(math.nan)


# CODE
def test_code_bit_order():
    assert trim.decode_code(levels(13), 1.2) == 13
    assert trim.decode_code(levels(22), 1.2) == 22
    assert trim.decode_code(levels(1), 1.2) == 1
    assert trim.decode_code(levels(16), 1.2) == 16


def test_code_does_not_depend_on_the_order_of_the_bits():
    forward = levels(13)
    backward = dict(reversed(list(forward.items())))
    assert trim.decode_code(forward, 1.2) == trim.decode_code(backward, 1.2) == 13


def test_code_at_low_vddd():
    assert trim.decode_code(levels(19, 1.08), 1.08) == 19


def test_undefined_bit_fails():
    half = levels(13)
    half["c2"] = 0.6
    with pytest.raises(ValueError):
        trim.decode_code(half, 1.2)


def test_missing_bit_fails():
    short = levels(13)
    del short["c0"]
    with pytest.raises(ValueError):
        trim.decode_code(short, 1.2)


# LOG
def test_figures_from_a_search_log():
    text = (CASES / "trim_search.log").read_text()
    names = ["vout_reset", "vin_level", "vddd_level", "done_reset", "done_end"] + [f"c{bit}_end" for bit in (4, 3, 2, 1, 0)]
    figures = trim.read_figures(text, names)
    assert figures["vout_reset"] == pytest.approx(1.207009)
    assert trim.decode_code(trim.code_levels(figures), 1.2) == 13
    trim.check_conditions(text, figures, 27.0, 1.8, 1.2)


def test_wrong_temperature_fails():
    text = (CASES / "trim_search.log").read_text()
    figures = trim.read_figures(text, ["vin_level", "vddd_level"])
    with pytest.raises(ValueError):
        trim.check_conditions(text, figures, 100.0, 1.8, 1.2)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        trim.read_figures("vout_fast = 1.2\n", ["vout_fast", "vout_low_power"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        trim.read_figures("vout_fast = 1.2e\n", ["vout_fast"])
    with pytest.raises(ValueError):
        trim.read_figures("vout_fast = nan\n", ["vout_fast"])


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError):
        trim.read_figures("vout_fast = 1.2\nvout_fast = 1.3\n", ["vout_fast"])


def test_simulator_errors_are_found():
    text = "Note: Simulation executed\ndoAnalyses: TRAN:  Timestep too small; time = 7.8e-06\n"
    assert trim.log_errors(text)
    assert not trim.log_errors("Note: Simulation executed from .control section\n")


# DECK PREPARATION
def test_harness_loses_its_fixed_code():
    text = (Path(trim.HARNESS)).read_text()
    kept = trim.harness_without_codes(text)
    for name in trim.HARNESS_DROPPED:
        assert not any(line.split()[:1] == [name] for line in kept.lower().splitlines())
    assert "vvin" in kept


def test_harness_without_a_code_source_fails():
    with pytest.raises(ValueError):
        trim.harness_without_codes("vvin vin 0 1.8\n")


def test_cosim_path_is_made_local():
    assert trim.cosim_include('sim_args=["$ROOT/build/rtl/ramrail_trim.vvp"]') == 'sim_args=["./ramrail_trim.vvp"]'
    with pytest.raises(ValueError):
        trim.cosim_include('sim_args=["ramrail_trim.vvp"]')


# TIMING
def test_settle_read_from_the_rtl():
    assert trim.settle_cycles(trim.RTL.read_text()) >= 1
    assert trim.settle_cycles("    parameter int SETTLE = 35  // cycles\n") == 35
    assert trim.settle_cycles("module m #(parameter int SETTLE = 7) ();\n") == 7


@pytest.mark.parametrize("text", ["", "parameter int SETTLE = x;\n", "parameter int SETTLE = 0;\n",
                                  "parameter int SETTLE = 3;\nparameter int SETTLE = 4;\n"])
def test_settle_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        trim.settle_cycles(text)


def test_timing_of_a_long_wait_starts_the_search_at_enable():
    times = trim.timing(60)
    assert times["trim"] == pytest.approx(trim.T_ENABLE)
    assert times["search_stop"] == pytest.approx(times["trim"] + 2 + 1 + 5 * (60 + 2) + 1.5)
    first_strobe = times["trim"] + 0.5 + 2 + 60
    assert times["reset_to"] == pytest.approx(first_strobe - 0.5)
    assert times["reset_to"] - times["reset_from"] == pytest.approx(trim.WINDOW)
    assert times["mode"] == pytest.approx(trim.T_ENABLE + trim.SETTLED)
    assert times["hold_stop"] == pytest.approx(times["mode"] + 60)


@pytest.mark.parametrize("settle, cycles", [(16, 93), (35, 188)])
def test_timing_of_a_short_wait_starts_the_search_later(settle, cycles):
    times = trim.timing(settle)
    first_strobe = times["trim"] + 0.5 + 2 + settle
    assert first_strobe == pytest.approx(trim.T_ENABLE + trim.SETTLED)
    assert times["search_stop"] == pytest.approx(times["trim"] + cycles + 1.5)
    assert times["hold_stop"] == pytest.approx(times["mode"] + settle)


@pytest.mark.parametrize("settle", [1, 16, 35, 60])
def test_reset_code_is_read_settled_and_before_the_first_strobe(settle):
    times = trim.timing(settle)
    first_strobe = times["trim"] + 0.5 + 2 + settle
    assert times["reset_from"] >= trim.T_ENABLE + trim.SETTLED - trim.WINDOW - 0.5
    assert times["reset_to"] < first_strobe
    assert times["trim"] - trim.CLOCK_LEAD + trim.CLOCK_PHASE >= 0
