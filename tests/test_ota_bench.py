import math

import pytest

from spice_run import CASES, PDK, Run, bench_deck, run_deck

STANDIN = CASES / "ota_standin.sp"

# The stand-in's own figures
GM = 2e-6
ROUT = 500e6
CA = 10e-12
CLOAD = 0.5e-12
VOS = 2e-3


def run_bench(tmp_path, **params):
    """The bench's own deck around the stand-ins, at the typical corner. Node sets on the real
    cells' inner nodes have no meaning for the stand-ins."""
    header = f".lib {PDK}/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=1.8\n"
    deck = bench_deck("ota.sp", STANDIN.read_text(), params=params, header=header, drop=(".nodeset", ".include"))
    return run_deck(tmp_path, "ota.sp", deck, kit=True).log


def figures(text):
    return Run(text).figures


def errors(text):
    return Run(text).errors


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    text = run_bench(tmp_path_factory.mktemp("nominal"))
    assert not errors(text), errors(text)
    return figures(text)


# OPERATING POINT
def test_offset_is_the_follower_error(nominal):
    gain = GM * ROUT
    assert nominal["offset_mv"] == pytest.approx(1000 * VOS * gain / (1 + gain), rel=0.01)


def test_offset_sign_follows_the_amplifier(tmp_path):
    values = figures(run_bench(tmp_path, sa_vos="-3m"))
    assert values["offset_mv"] == pytest.approx(-3.0 * 1000 / 1001, rel=0.01)


def test_tail_margin_against_the_device_itself(nominal, tmp_path):
    deck = (f"tail device alone\n.lib {PDK}/models/cornerMOShv.lib mos_tt\n.temp 27\n"
            "vs s 0 1.8\nvg g 0 0.9\nvd d 0 1.3\n"
            "xm d g s s sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
            ".control\nop\nlet vdsat = @n.xm.nsg13_hv_pmos[vdss]\necho \"vdsat = $&vdsat\"\n.endc\n.end\n")
    (vdsat,) = run_deck(tmp_path / "tail", "tail.sp", deck, kit=True, timeout=60).passed("vdsat")
    assert 0.05 < vdsat < 0.45
    assert nominal["tail_margin_mv"] == pytest.approx(500 - 1000 * vdsat, abs=0.5)


def test_tail_in_triode_reads_negative(tmp_path):
    values = figures(run_bench(tmp_path, sa_tail=0.1))
    assert values["tail_margin_mv"] < 0


# SMALL SIGNAL
def test_gain_of_one_thousand(nominal):
    assert nominal["gain_db"] == pytest.approx(60.0, abs=0.05)


def test_transconductance(nominal):
    assert nominal["gm_us"] == pytest.approx(1e6 * GM, rel=0.01)


def test_crossover_is_gm_over_the_whole_capacitance(nominal):
    expected_khz = GM / (2 * math.pi * (CA + CLOAD)) / 1000
    assert nominal["crossover_khz"] == pytest.approx(expected_khz, rel=0.03)


def test_crossover_scales_with_transconductance(tmp_path):
    values = figures(run_bench(tmp_path, sa_gm="1u", sa_rout="1000meg"))
    assert values["gm_us"] == pytest.approx(1.0, rel=0.01)
    assert values["crossover_khz"] == pytest.approx(1e-6 / (2 * math.pi * (CA + CLOAD)) / 1000, rel=0.03)


def test_positive_feedback_fails(tmp_path):
    text = run_bench(tmp_path, sa_gm="-2u")
    assert any("negative feedback" in line for line in errors(text))


# HOLD
def test_release_time_after_enable(nominal):
    assert nominal["release_us"] == pytest.approx(3.0, abs=0.03)


def test_timeout_time_after_enable(nominal):
    assert nominal["timeout_us"] == pytest.approx(7.0, abs=0.03)


def test_release_and_timeout_are_not_swapped(tmp_path):
    values = figures(run_bench(tmp_path, sa_release="6u", sa_timeout="2u"))
    assert values["release_us"] == pytest.approx(6.0, abs=0.03)
    assert values["timeout_us"] == pytest.approx(2.0, abs=0.03)


def test_kick_of_a_known_charge(nominal):
    # 21 fC on 10.5 pF, with about 0.1 mV of the amplifier's own drift in the window
    assert nominal["kick_mv"] == pytest.approx(2.0, abs=0.2)


def test_kick_sign(tmp_path):
    values = figures(run_bench(tmp_path, sa_kick="-21f"))
    assert values["kick_mv"] == pytest.approx(-2.0, abs=0.2)


def test_hold_that_never_releases_fails(tmp_path):
    text = run_bench(tmp_path, sa_release=1, sa_timeout=1)
    assert errors(text)
    values = figures(text)
    assert "release_us" not in values and "timeout_us" not in values


# SUPPLY
def test_supply_current(nominal):
    assert nominal["iq_ua"] == pytest.approx(2.5, rel=0.01)


def test_unsettled_supply_current_fails(tmp_path):
    text = run_bench(tmp_path, sa_settle="0.1")
    assert any("not settled" in line for line in errors(text))
