import math

import numpy as np
import pytest

from measure.cycles import (
    amplitudes,
    cycle_mean,
    falling_crossings,
    half_means,
    rising_crossings,
    whole_periods,
)

FREQUENCY = 100e3
T = np.arange(0, 50e-6, 5e-9)
PHASE = 0.4
CARRIER = 0.1 * np.sin(2 * math.pi * FREQUENCY * T + PHASE)
SHIFT = PHASE / (2 * math.pi * FREQUENCY)


def test_crossings_fall_on_the_right_edges():
    rises = rising_crossings(T, CARRIER)
    falls = falling_crossings(T, CARRIER)
    assert np.allclose(rises, np.arange(1, 6) * 10e-6 - SHIFT, rtol=0, atol=1e-11)
    assert np.allclose(falls, np.arange(5) * 10e-6 + 5e-6 - SHIFT, rtol=0, atol=1e-11)


def test_band_rejects_ripple_near_the_level():
    ripple = CARRIER + 0.01 * np.sin(2 * math.pi * 7.7e6 * T)
    assert len(rising_crossings(T, ripple)) > 5
    assert len(rising_crossings(T, ripple, band=0.02)) == 5


def test_cycle_mean_and_amplitude_of_a_rectified_carrier():
    growing = CARRIER * (1 + 0.5 * (T > 20e-6 - SHIFT))
    crossings = whole_periods(T, growing, 0, T[-1])
    assert np.allclose(amplitudes(T, growing, crossings), [0.1, 0.15, 0.15, 0.15], rtol=1e-5)

    crossings = rising_crossings(T, CARRIER)
    assert cycle_mean(T, np.abs(CARRIER), crossings) == pytest.approx(0.2 / math.pi, rel=1e-5)


def test_half_means_keep_their_sign():
    output = np.where(CARRIER > 0, 1.0, 0.5) * np.abs(CARRIER)
    crossings = rising_crossings(T, CARRIER)
    positive, negative = half_means(T, CARRIER, output, crossings[0], crossings[-1])
    assert positive == pytest.approx(0.2 / math.pi, rel=1e-4)
    assert negative == pytest.approx(0.1 / math.pi, rel=1e-4)
