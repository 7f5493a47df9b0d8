import numpy as np
import pytest

from scripts.settle_time import main, settle_time


def ramp_record(delays, tau=5e-6, vdd=1.8, tramp=1e-6):
    time = np.linspace(0, 200e-6, 20001)
    supply = np.clip(time / tramp, 0, 1) * vdd
    currents = np.stack([np.where(time > d, 1e-6 * (1 - np.exp(-(time - d) / tau)), 0.0) for d in delays], axis=1)
    return time, supply, currents


def test_known_exponential():
    # 5% of an exponential is reached after ln(20) time constants
    time, supply, currents = ramp_record([0.9e-6])
    assert settle_time(time, supply, currents, 1.8) == pytest.approx(5e-6 * np.log(20), rel=0.02)


def test_slowest_current_wins_in_either_order():
    time, supply, currents = ramp_record([0.9e-6, 20.9e-6])
    expected = 20e-6 + 5e-6 * np.log(20)
    assert settle_time(time, supply, currents, 1.8) == pytest.approx(expected, rel=0.02)
    assert settle_time(time, supply, currents[:, ::-1], 1.8) == pytest.approx(expected, rel=0.02)


def test_overshoot_counts():
    time = np.linspace(0, 100e-6, 10001)
    supply = np.full_like(time, 1.8)
    current = 1e-6 * (1 + 0.5 * np.exp(-time / 10e-6))
    assert settle_time(time, supply, current[:, None], 1.8) == pytest.approx(10e-6 * np.log(10), rel=0.05)


def test_missing_and_garbled(tmp_path):
    assert main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 x\n")
    assert main([str(bad), "--vdd", "1.8"]) == 1


def test_supply_never_up():
    time, supply, currents = ramp_record([0.0])
    with pytest.raises(ValueError):
        settle_time(time, supply * 0.5, currents, 1.8)
