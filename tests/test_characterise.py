# ----------------------------------------------------------------------------
# test_characterise.py -- ring periods, fits and noise densities
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from islark.characterise import (CharacteriseError, falling_crossings, fit_ring, fit_white_flicker,
                                 read_own_current, read_taps, transitions_per_clock)

SUPPLY = 1.8


def square(frequency_hz, stop_s=460e-9, step_s=20e-12, delay_s=0.0):
    time = np.arange(0, stop_s, step_s)
    phase = (time - delay_s) * frequency_hz
    voltage = np.where((phase % 1.0) < 0.5, SUPPLY, 0.0)
    return time, voltage


def write_taps(path, ring_a_hz, ring_b_hz):
    time, tap_a = square(ring_a_hz)
    _, tap_b = square(ring_b_hz, delay_s=3e-9)
    np.savetxt(path, np.column_stack([time, tap_a, time, tap_b]))


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

def test_falling_crossing_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([1.8, 1.8, 0.0, 0.0])
    assert falling_crossings(time, voltage, 0.9) == pytest.approx([1.5])


def test_rising_edges_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert falling_crossings(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9).size == 0


def test_known_ring_counts(tmp_path):
    # 40 MHz is 218.75 transitions per 2.56 MHz clock, 30 MHz is 164.0625
    folder = tmp_path / "level"
    folder.mkdir()
    write_taps(folder / "taps.txt", 40e6, 30e6)
    count_a, count_b = read_taps(folder / "taps.txt", SUPPLY)
    assert count_a == pytest.approx(218.75, rel=1e-4)
    assert count_b == pytest.approx(164.0625, rel=1e-4)


def test_too_few_falls_fail():
    with pytest.raises(CharacteriseError, match="falls of tap 0"):
        transitions_per_clock(np.array([250e-9, 300e-9, 350e-9]), "ring A")


def test_garbled_taps_fail(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("0 1.8 0\n1e-9 0 1.8\n")
    with pytest.raises(CharacteriseError, match="four columns"):
        read_taps(path, SUPPLY)
    with pytest.raises(CharacteriseError):
        read_taps(tmp_path / "missing.txt", SUPPLY)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_ring_fit_recovers_polynomial():
    inputs = np.linspace(-0.1375, 0.1375, 9)
    counts = 214 - 244 * inputs - 25 * inputs ** 2 + 156 * inputs ** 3
    coefficients, rms = fit_ring(inputs, counts, "ring A")
    assert coefficients[:4] == pytest.approx([214, -244, -25, 156], abs=1e-6)
    assert rms < 1e-9


def test_ring_fit_refuses_a_swapped_side():
    inputs = np.linspace(-0.1375, 0.1375, 9)
    with pytest.raises(CharacteriseError, match="do not fall"):
        fit_ring(inputs, 214 + 244 * inputs, "ring A")


@pytest.mark.parametrize("white, flicker", [(1.1e-14, 1.8e-11), (2.2e-14, 1.8e-11), (1.1e-14, 3.6e-11)])
def test_white_and_flicker_recovered(white, flicker):
    frequency = np.logspace(np.log10(0.5), 4, 40)
    fitted_white, fitted_flicker, error_db = fit_white_flicker(frequency, white + flicker / frequency)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    assert error_db < 1e-6


def test_own_current_line(tmp_path):
    path = tmp_path / "own_current.txt"
    path.write_text("own_current 9.88517E-06 -2.278E-05 weights 0.723813 0.166204\n")
    assert read_own_current(path) == pytest.approx((9.88517e-6, 2.278e-5, 0.723813, 0.166204))
    path.write_text("own_current 9.88517E-06 weights 0.723813 0.166204\n")
    with pytest.raises(CharacteriseError, match="unexpected line"):
        read_own_current(path)
