# ----------------------------------------------------------------------------
# test_spectrum.py -- tone spectrum of the code stream
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from islark.codes import RecordError
from islark.spectrum import AMPLITUDE_V, coherent_tone_hz, measure_tone, stimulus_v

LENGTH = 2 ** 16
TONE_HZ = coherent_tone_hz(LENGTH)
GAIN = 240.0
PHASE = 2 * np.pi * np.arange(LENGTH) / LENGTH


def tone(gain=GAIN):
    return gain * stimulus_v(LENGTH, TONE_HZ)


def spur(bin_index, dbc, gain=GAIN):
    # a cosine, so a spur on the tone's own bin would not touch the in-phase gain
    amplitude = gain * AMPLITUDE_V * 10 ** (dbc / 20)
    return amplitude * np.cos(bin_index * PHASE)


def db(ratio):
    return 10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length, cycles", [(2 ** 16, 25), (2 ** 17, 51), (2 ** 18, 103)])
def test_coherent_tone_has_odd_cycles_nearest_1khz(length, cycles):
    # 1 kHz is 25.6, 51.2 and 102.4 cycles
    assert coherent_tone_hz(length) == pytest.approx(cycles * 2.56e6 / length, rel=1e-15)


def test_tone_is_minus_3_dbfs_of_250_mv():
    # exactly -3 dB of 250 mV, as in the error budget, not 250 mV / sqrt(2)
    assert AMPLITUDE_V == pytest.approx(0.176986, abs=1e-6)
    assert stimulus_v(LENGTH, TONE_HZ)[0] == 0
    assert stimulus_v(LENGTH, TONE_HZ).max() == pytest.approx(AMPLITUDE_V, rel=1e-6)


@pytest.mark.parametrize("length", [2 ** 15, 3 * 2 ** 15, 65536.0])
def test_tone_for_bad_length_fails(length):
    with pytest.raises(RecordError, match="record length"):
        coherent_tone_hz(length)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_noise_and_hd2_give_known_sndr():
    # HD2 at -63 dBc and white noise of the same power in the 255 other bins
    # of the band, 60 dB in all. One-sided, each bin holds 2 sigma^2 / N.
    signal = (GAIN * AMPLITUDE_V) ** 2 / 2
    in_band = signal * 10 ** -6.3
    sigma = math.sqrt(in_band * LENGTH / (2 * 255))
    noise = np.random.default_rng(20240).normal(0.0, sigma, LENGTH)

    result = measure_tone(tone() + spur(50, -63) + noise, TONE_HZ)

    assert result.cycles == 25
    assert result.sndr_db == pytest.approx(60.0, abs=0.5)
    assert result.hd2_dbc == pytest.approx(-63.0, abs=1.0)
    assert result.gain_codes_per_v == pytest.approx(GAIN, rel=2e-3)


@pytest.mark.parametrize("hd2, hd3", [(-70.0, -80.0), (-80.0, -70.0)])
def test_harmonics_keep_their_order(hd2, hd3):
    result = measure_tone(tone() + spur(50, hd2) + spur(75, hd3), TONE_HZ)

    assert result.hd2_dbc == pytest.approx(hd2, abs=1e-6)
    assert result.hd3_dbc == pytest.approx(hd3, abs=1e-6)
    assert result.sndr_db == pytest.approx(-db(1e-7 + 1e-8), abs=1e-6)


@pytest.mark.parametrize("bin_index, counted", [
    (0, False),     # DC
    (1, True),      # first bin above DC
    (256, True),    # 10 kHz
    (257, False),   # first bin above the band
    (2000, False),
])
def test_band_edges(bin_index, counted):
    # a -70 dBc floor at bin 100 and a -60 dBc spur at the bin under test
    result = measure_tone(tone() + spur(100, -70) + spur(bin_index, -60), TONE_HZ)

    expected = -db(1e-7 + 1e-6) if counted else 70.0
    assert result.sndr_db == pytest.approx(expected, abs=1e-6)


def test_harmonics_above_half_the_clock_fold_back():
    # At a 25.6 kHz clock, bin 25001 is 9.77 kHz. Its HD2 (bin 50002) and HD3
    # (bin 75003) fold to bins 15534 and 9467.
    clock_hz = 25.6e3
    codes = (np.sin(25001 * PHASE) + 10 ** (-70 / 20) * np.cos(15534 * PHASE)
             + 10 ** (-80 / 20) * np.cos(9467 * PHASE))

    result = measure_tone(codes, 25001 * clock_hz / LENGTH, amplitude_v=1.0, clock_hz=clock_hz)

    assert result.hd2_dbc == pytest.approx(-70.0, abs=1e-6)
    assert result.hd3_dbc == pytest.approx(-80.0, abs=1e-6)
    assert result.gain_codes_per_v == pytest.approx(1.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Gain and sign
# ----------------------------------------------------------------------------

def test_swapped_side_gives_negative_gain():
    result = measure_tone(-tone() + spur(50, -70), TONE_HZ)

    assert result.gain_codes_per_v == pytest.approx(-GAIN, rel=1e-9)
    assert result.sndr_db == pytest.approx(70.0, abs=1e-6)


def test_gain_is_against_the_declared_amplitude():
    result = measure_tone(tone() + spur(50, -70), TONE_HZ, amplitude_v=AMPLITUDE_V / 2)
    assert result.gain_codes_per_v == pytest.approx(2 * GAIN, rel=1e-9)


@pytest.mark.parametrize("amplitude_v", [0.0, -AMPLITUDE_V])
def test_stimulus_without_amplitude_fails(amplitude_v):
    with pytest.raises(RecordError, match="amplitude .* is not positive"):
        measure_tone(tone(), TONE_HZ, amplitude_v=amplitude_v)


def test_quadrature_tone_has_no_in_phase_gain():
    codes = GAIN * AMPLITUDE_V * np.cos(25 * PHASE) + spur(50, -70)
    result = measure_tone(codes, TONE_HZ)

    assert abs(result.gain_codes_per_v) < 1e-9
    assert result.sndr_db == pytest.approx(70.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_truncated_record_fails():
    with pytest.raises(RecordError, match="holds 65535 codes, 65536 declared"):
        measure_tone(tone()[:-1], TONE_HZ)


def test_longer_record_than_declared_fails():
    with pytest.raises(RecordError, match="holds 131072 codes, 65536 declared"):
        measure_tone(np.tile(tone(), 2), TONE_HZ)


@pytest.mark.parametrize("length", [3 * 2 ** 15, 2 ** 15])
def test_length_not_a_large_power_of_two_fails(length):
    codes = GAIN * AMPLITUDE_V * np.sin(2 * np.pi * 25 * np.arange(length) / length)
    with pytest.raises(RecordError, match="not a power of two of at least 65536"):
        measure_tone(codes, 25 * 2.56e6 / length, length=length)


@pytest.mark.parametrize("tone_hz, message", [
    (1000.0, "25.600000 cycles in 65536 codes, not a whole number"),
    (26 * 2.56e6 / 2 ** 16, "26 cycles, which is not odd"),
    (0.0, "outside the band"),
    (-TONE_HZ, "outside the band"),
    (257 * 2.56e6 / 2 ** 16, "outside the band"),
    (math.nan, "outside the band"),
])
def test_tone_not_coherent_or_out_of_band_fails(tone_hz, message):
    with pytest.raises(RecordError, match=message):
        measure_tone(tone(), tone_hz)


def garbled(position, value):
    codes = tone().astype(object)
    codes[position] = value
    return codes


@pytest.mark.parametrize("codes, message", [
    (garbled(100, math.nan), "code 100 is nan"),
    (garbled(65535, math.inf), "code 65535 is inf"),
    (garbled(7, "4S"), "not numbers"),
    (garbled(7, None), "code 7 is nan"),
    (tone().reshape(2, -1), r"shape \(2, 32768\)"),
    (np.zeros(LENGTH), "bin 25 of the tone is empty"),
])
def test_garbled_record_fails(codes, message):
    with pytest.raises(RecordError, match=message):
        measure_tone(codes, TONE_HZ)
