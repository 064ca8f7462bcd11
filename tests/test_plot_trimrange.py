import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import plot_trimrange  # noqa: E402


def log(codes):
    return "".join(f"code {code} vout {volts} mV\n" for code, volts in codes)


def test_codes_in_order_whatever_the_log_order():
    codes = [(code, 1167.5 + 2.5 * code) for code in range(32)]
    volts = plot_trimrange.read_codes(log(reversed(codes)))
    assert volts[0] == pytest.approx(1167.5)
    assert volts[31] == pytest.approx(1245.0)
    assert volts[1] - volts[0] == pytest.approx(2.5)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        plot_trimrange.read_codes(log((code, 1200.0) for code in range(31)))


def test_repeated_code_fails():
    with pytest.raises(ValueError):
        plot_trimrange.read_codes(log([(0, 1167.5)] + [(code, 1200.0) for code in range(32)]))


def test_garbled_line_is_not_read():
    text = log((code, 1200.0) for code in range(32)).replace("code 7 vout 1200.0 mV", "code 7 vout nan mV")
    with pytest.raises(ValueError):
        plot_trimrange.read_codes(text)
