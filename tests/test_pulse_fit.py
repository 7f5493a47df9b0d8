import numpy as np
import pytest

from scripts.pulse_fit import decay_time_constant, fit_biexponential, spread_pct

# integration centres of the 24 conversions after a step
TIME = (5632 + 16 + 512 + 2112 * np.arange(24)) / 5.12e6


# KNOWN ANSWERS
def test_both_terms_of_a_visible_biexponential():
    current = 400e-9 * np.exp(-TIME / 2.5e-3) + 200e-9 * np.exp(-TIME / 0.5e-3)
    fast_amplitude, fast, slow_amplitude, slow = fit_biexponential(TIME, current)
    assert fast == pytest.approx(0.5e-3, rel=1e-3)
    assert slow == pytest.approx(2.5e-3, rel=1e-3)
    assert fast_amplitude == pytest.approx(200e-9, rel=1e-2)
    assert slow_amplitude == pytest.approx(400e-9, rel=1e-3)


def test_single_decay_is_not_split():
    current = 400e-9 * np.exp(-TIME / 2.5e-3)
    assert decay_time_constant(TIME, current) == pytest.approx(2.5e-3, rel=1e-4)


def test_decay_behind_a_dead_fast_term():
    # The double layer's term has died out by the first sample, so only t0 can be fitted.
    current = 400e-9 * np.exp(-TIME / 2.5e-3) + 80e-9 * np.exp(-TIME / 150e-6)
    assert decay_time_constant(TIME, current) == pytest.approx(2.5e-3, rel=1e-3)


def test_time_constant_that_carries_the_signal_in_both_orders():
    large_fast = 900e-9 * np.exp(-TIME / 0.2e-3) + 300e-9 * np.exp(-TIME / 2.5e-3)
    large_slow = 300e-9 * np.exp(-TIME / 0.6e-3) + 900e-9 * np.exp(-TIME / 2.5e-3)
    assert decay_time_constant(TIME, large_fast) == pytest.approx(2.5e-3, rel=1e-3)
    assert decay_time_constant(TIME, large_slow) == pytest.approx(2.5e-3, rel=1e-3)
    # a fast term that holds most of the current over the samples is the one taken
    dominant_fast = 3000e-9 * np.exp(-TIME / 1.2e-3) + 20e-9 * np.exp(-TIME / 6e-3)
    assert decay_time_constant(TIME, dominant_fast) == pytest.approx(1.2e-3, rel=1e-3)


def test_negative_pulse_keeps_its_time_constant():
    current = -400e-9 * np.exp(-TIME / 2.0e-3)
    assert decay_time_constant(TIME, current) == pytest.approx(2.0e-3, rel=1e-4)


def test_spread_of_known_values():
    assert spread_pct([2.0, 3.0]) == pytest.approx(np.std([2.0, 3.0], ddof=1) / 2.5 * 100)
    assert spread_pct([2.5e-3, 2.5e-3, 2.5e-3]) == 0.0


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("time, current", [
    (TIME[:4], np.ones(4)),
    (TIME, np.ones(23)),
    (TIME[::-1], np.exp(-TIME / 2.5e-3)),
    (TIME, np.where(TIME > 3e-3, np.nan, 1e-7)),
    (TIME, np.zeros(24)),
])
def test_bad_pulse_fails(time, current):
    with pytest.raises(ValueError):
        fit_biexponential(time, current)


@pytest.mark.parametrize("values", [[2.5e-3], [2.5e-3, -1.0], [2.5e-3, np.nan], []])
def test_bad_spread_fails(values):
    with pytest.raises(ValueError):
        spread_pct(values)
