# ----------------------------------------------------------------------------
# spectrum.py -- tone spectrum of the undecimated code stream
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from islark.codes import RecordError

CLOCK_HZ = 2.56e6
BAND_HZ = 10e3
TARGET_HZ = 1e3
FULL_SCALE_V = 0.25
TONE_DBFS = -3.0
AMPLITUDE_V = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
MIN_LENGTH = 2 ** 16


@dataclass(frozen=True)
class Tone:
    tone_hz: float
    cycles: int
    sndr_db: float
    hd2_dbc: float
    hd3_dbc: float
    gain_codes_per_v: float


# ----------------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------------

def _check_length(length):
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)):
        raise RecordError(f"record length {length!r} is not a whole number")
    if length < MIN_LENGTH or length & (length - 1):
        raise RecordError(
            f"record length {length} is not a power of two of at least {MIN_LENGTH}")


def coherent_tone_hz(length, clock_hz=CLOCK_HZ, target_hz=TARGET_HZ):
    """Tone with the odd whole number of cycles nearest target_hz in a record of length codes.

    An odd count shares no factor with a power-of-two length, so every code
    falls at its own phase of the tone.
    """
    _check_length(length)
    cycles = 2 * round((target_hz * length / clock_hz - 1) / 2) + 1
    return cycles * clock_hz / length


def stimulus_v(length, tone_hz, amplitude_v=AMPLITUDE_V, clock_hz=CLOCK_HZ):
    """Differential input at each code, a sine at phase 0 at the first code."""
    return amplitude_v * np.sin(2 * np.pi * tone_hz / clock_hz * np.arange(length))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def _dbc(power, signal):
    return 10 * math.log10(power / signal) if power > 0 else -math.inf


def measure_tone(codes, tone_hz, length=MIN_LENGTH, amplitude_v=AMPLITUDE_V,
                 clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR, HD2, HD3 and in-phase gain of a coherent tone in one signed code per clock.

    The record is taken whole with no window, which is exact because the tone
    completes a whole number of cycles, so it fills its own bin and leaks into
    no other. The DC bin is left out. Every other bin from the first above DC
    up to band_hz is noise and distortion, harmonics included. Noise below
    the first bin (offset drift, the lowest flicker) falls mostly in the DC
    bin and is not counted. The gain is the part of the tone in phase with
    the stimulus, a sine at phase 0 at the first code, so a swapped side
    gives a negative gain.
    """
    _check_length(length)
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"the codes are not numbers ({error})") from None
    if codes.ndim != 1:
        raise RecordError(f"the codes form an array of shape {codes.shape}, not one record")
    if codes.size != length:
        raise RecordError(f"the record holds {codes.size} codes, {length} declared")
    bad = np.flatnonzero(~np.isfinite(codes))
    if bad.size:
        raise RecordError(f"code {bad[0]} is {codes[bad[0]]}, not a finite number")

    # declared tone
    resolution = clock_hz / length
    edge = int(math.floor(band_hz / resolution + 1e-9))
    if not 0 < tone_hz <= edge * resolution:
        raise RecordError(f"tone {tone_hz:g} Hz is outside the band of 0 to {band_hz:g} Hz")
    exact = tone_hz / resolution
    cycles = round(exact)
    if abs(exact - cycles) > 1e-6:
        raise RecordError(
            f"tone {tone_hz:g} Hz makes {exact:.6f} cycles in {length} codes, not a whole number")
    if cycles % 2 == 0:
        raise RecordError(f"tone {tone_hz:g} Hz makes {cycles} cycles, which is not odd")
    if amplitude_v <= 0:
        raise RecordError(f"stimulus amplitude {amplitude_v:g} V is not positive")

    # one-sided power per bin, a sine of amplitude a giving a^2/2
    spectrum = np.fft.rfft(codes)
    power = 2 * np.abs(spectrum) ** 2 / length ** 2

    signal = power[cycles]
    if signal == 0:
        raise RecordError(f"bin {cycles} of the tone is empty")
    rest = power[1:cycles].sum() + power[cycles + 1:edge + 1].sum()
    if rest <= 0:
        raise RecordError("the band holds no power beside the tone")

    # harmonics, folded about fclk/2
    def harmonic(order):
        index = order * cycles % length
        return power[min(index, length - index)]

    # in-phase part of the tone bin, sin(wt) giving -j N/2
    gain = -2 * spectrum[cycles].imag / (length * amplitude_v)

    return Tone(tone_hz=float(tone_hz),
                cycles=int(cycles),
                sndr_db=10 * math.log10(signal / rest),
                hd2_dbc=_dbc(harmonic(2), signal),
                hd3_dbc=_dbc(harmonic(3), signal),
                gain_codes_per_v=float(gain))
