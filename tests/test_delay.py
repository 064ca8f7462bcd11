import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import delay  # noqa: E402


def test_known_delays_in_ps():
    text = "tphl                =  3.000000e-10 targ=  2.1e-08 trig=  2.07e-08\ntplh                =  4.500000e-10 targ=  3.1e-08 trig=  3.05e-08\n"
    assert delay.parse_delays(text) == pytest.approx((300.0, 450.0))


def test_order_of_measures_does_not_swap_edges():
    text = "tplh = 4.5e-10\ntphl = 3.0e-10\n"
    assert delay.parse_delays(text) == pytest.approx((300.0, 450.0))


def test_missing_measure_fails():
    with pytest.raises(ValueError):
        delay.parse_delays("tphl = 3.0e-10\nError: measure tplh failed\n")


def test_garbled_measure_fails():
    with pytest.raises(ValueError):
        delay.parse_delays("tphl = 3.0e-10\ntplh = nan\n")
    with pytest.raises(ValueError):
        delay.parse_delays("tphl = 3.0e-10\ntplh = 4.5e-1x\n")


def test_negative_delay_fails():
    with pytest.raises(ValueError):
        delay.parse_delays("tphl = -3.0e-10\ntplh = 4.5e-10\n")
