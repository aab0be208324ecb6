# ----------------------------------------------------------------------------
# characterise.py -- ring fits and noise densities for the model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from islark.gate import SHORT, cost_lines, ledger
from islark.levels import ROOT, LevelError, environment, run_deck, write_deck
from islark.params import format_params, parse_params

LEVEL_DECK = ROOT / "benches" / "char_level.sp"
NOISE_DECK = ROOT / "benches" / "gm_noise.sp"

# The noise deck's probes and ring replica are schematic copies of the ring's
# own cells, which the extracted core no longer defines.
RING = ROOT / "cells" / "ring.spice"

FCLK_HZ = 2.56e6
VCM_V = 0.3
TRANSITIONS = 14
LEVELS_MV = (-275.0, -206.25, -137.5, -68.75, 0.0, 68.75, 137.5, 206.25, 275.0)
FIT_ORDER = 4
SETTLE_S = 200e-9

# The slowest ring, at ss_cold and 275 mV, runs near 15 MHz, so the slow
# process gets a longer run to hold four falls after settling.
STOP_S = {"ss": 700e-9}
DEFAULT_STOP_S = 460e-9
MIN_FALLS = 4
STARVING_PAIRS = 7

# Expected CPU seconds of one characterisation job, a short job at the gate.
LEVEL_COST_S = 30

# The fitted noise band is the converter's own, so the model's in-band
# density follows .noise where it matters.
NOISE_BAND_HZ = (0.5, 10e3)
RING_BAND_HZ = NOISE_BAND_HZ


class CharacteriseError(RuntimeError):
    """A characterisation that did not give a usable fit."""


# ----------------------------------------------------------------------------
# Ring frequency
# ----------------------------------------------------------------------------

def falling_crossings(time, voltage, threshold):
    above = voltage >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (voltage[index] - threshold) / (voltage[index] - voltage[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions_per_clock(falls, name):
    falls = falls[falls > SETTLE_S]
    if len(falls) < MIN_FALLS:
        raise CharacteriseError(f"{name}: {len(falls)} falls of tap 0 after {SETTLE_S * 1e9:.0f} ns, "
                                f"at least {MIN_FALLS} needed")
    frequency = (len(falls) - 1) / (falls[-1] - falls[0])
    return TRANSITIONS * frequency / FCLK_HZ


# One level's tap file: time and tap 0 of ring A, time and tap 0 of ring B.
def load_tap_file(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100:
        raise CharacteriseError(f"{path}: expected four columns of tap data, got shape {data.shape}")
    return data


def read_taps(path, supply):
    data = load_tap_file(path)
    time = data[:, 0]
    return (transitions_per_clock(falling_crossings(time, data[:, 1], supply / 2), f"{path.parent.name} ring A"),
            transitions_per_clock(falling_crossings(time, data[:, 3], supply / 2), f"{path.parent.name} ring B"))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def read_spectrum(path, band):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise CharacteriseError(f"{path}: expected frequency and density, got shape {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    keep = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if keep.sum() < 10 or not np.all(np.isfinite(density[keep])) or np.any(density[keep] <= 0):
        raise CharacteriseError(f"{path}: fewer than 10 usable points in {band[0]} Hz to {band[1]} Hz")
    return frequency[keep], density[keep] ** 2


# White and flicker parts of a power density, S = white + flicker / f, fitted
# in relative terms so that every decade counts alike.
def fit_white_flicker(frequency, power):
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    model = white + flicker / frequency
    worst_db = float(np.max(np.abs(10 * np.log10(model / power))))
    return white, flicker, worst_db


def read_own_current(path):
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    if len(fields) != 6 or fields[0] != "own_current" or fields[3] != "weights":
        raise CharacteriseError(f"{path}: unexpected line {' '.join(fields)!r}")
    try:
        current_n, current_p, weight_n, weight_p = (abs(float(fields[index])) for index in (1, 2, 4, 5))
    except ValueError:
        raise CharacteriseError(f"{path}: unexpected line {' '.join(fields)!r}") from None
    if min(current_n, current_p) <= 0:
        raise CharacteriseError(f"{path}: a starving current is zero")
    return current_n, current_p, weight_n, weight_p


# Each of the seven NMOS and seven PMOS starving currents moves the period by
# its own share, and their noise is independent, so one ring's relative
# frequency noise is (w_n^2 S_n/I_n^2 + w_p^2 S_p/I_p^2) / 7, where w is the
# relative frequency change for a change of every current of one kind. The
# devices are taken at their DC operating point, so the figure is an estimate.
def ring_noise(folder):
    current_n, current_p, weight_n, weight_p = read_own_current(folder / "own_current.txt")
    frequency, power_n = read_spectrum(folder / "own_n_spectrum.txt", RING_BAND_HZ)
    frequency_p, power_p = read_spectrum(folder / "own_p_spectrum.txt", RING_BAND_HZ)
    if len(frequency) != len(frequency_p) or not np.allclose(frequency, frequency_p):
        raise CharacteriseError(f"{folder}: the two starving-pair spectra have different frequencies")
    relative = (weight_n ** 2 * power_n / current_n ** 2 + weight_p ** 2 * power_p / current_p ** 2) / STARVING_PAIRS
    return fit_white_flicker(frequency, relative)


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def fit_ring(inputs, counts, name):
    coefficients = np.polynomial.polynomial.polyfit(inputs, counts, FIT_ORDER)
    residual = counts - np.polynomial.polynomial.polyval(inputs, coefficients)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not np.all(np.diff(counts[np.argsort(inputs)]) < 0):
        raise CharacteriseError(f"{name}: transitions per clock do not fall with a rising own input")
    return coefficients, rms


def characterise(folder, supply, ring=RING):
    folder = Path(folder)
    decks = []
    for level_mv in LEVELS_MV:
        name = f"char_{'m' if level_mv < 0 else 'p'}{abs(level_mv):06.2f}".replace(".", "_")
        tight = "1" if level_mv == 0 else "0"
        stop = STOP_S.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_STOP_S)
        pairs = [("vdiff", f"{level_mv * 1e-3:.6g}"), ("tight", tight), ("tstop", f"{stop * 1e9:g}n")]
        decks.append((folder / name, LEVEL_DECK, pairs, False))
    decks.append((folder / "char_noise", NOISE_DECK, [], None))
    for deck_folder, template, pairs, datapath in decks:
        includes = [ring] if datapath is None else []
        write_deck(template, deck_folder, pairs, datapath=datapath, includes=includes)
    with ThreadPoolExecutor(len(decks)) as pool:
        outputs = list(pool.map(lambda item: run_deck(item[0], SHORT, LEVEL_COST_S), decks))

    rows = []
    for level_mv, (deck_folder, *_) in zip(LEVELS_MV, decks):
        count_a, count_b = read_taps(deck_folder / "taps.txt", supply)
        rows.append((level_mv * 1e-3, count_a, count_b))
    table = np.array(rows)
    own_a = VCM_V + table[:, 0] / 2 - VCM_V
    own_b = VCM_V - table[:, 0] / 2 - VCM_V
    fit_a, rms_a = fit_ring(own_a, table[:, 1], "ring A")
    fit_b, rms_b = fit_ring(own_b, table[:, 2], "ring B")

    noise_folder = decks[-1][0]
    frequency, power_a = read_spectrum(noise_folder / "gm_a_spectrum.txt", NOISE_BAND_HZ)
    frequency_b, power_b = read_spectrum(noise_folder / "gm_b_spectrum.txt", NOISE_BAND_HZ)
    white_a, flicker_a, error_a = fit_white_flicker(frequency, power_a)
    white_b, flicker_b, error_b = fit_white_flicker(frequency_b, power_b)
    ring_white, ring_flicker, error_ring = ring_noise(noise_folder)

    params = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "fit_order": FIT_ORDER,
              "fclk_hz": FCLK_HZ, "vcm_v": VCM_V,
              **{f"fit_a_{power}": float(value) for power, value in enumerate(fit_a)},
              **{f"fit_b_{power}": float(value) for power, value in enumerate(fit_b)},
              "gm_white_a": white_a, "gm_flicker_a": flicker_a,
              "gm_white_b": white_b, "gm_flicker_b": flicker_b,
              "ring_white": ring_white, "ring_flicker": ring_flicker}
    comment = (f"written by islark.characterise at corner {params['corner']}, vdda {supply} V\n"
               f"fit residuals {rms_a:.3f} and {rms_b:.3f} transitions per clock rms; noise fits within "
               f"{max(error_a, error_b):.2f} dB (gm) and {error_ring:.2f} dB (ring, an estimate from .noise)")
    text = format_params(params, comment)
    parse_params(text)
    (folder / "params.txt").write_text(text)
    lines = ["# vdiff_v ring_a_transitions ring_b_transitions"] + [f"{v:.6g} {a:.6f} {b:.6f}" for v, a, b in rows]
    (folder / "char_levels.txt").write_text("\n".join(lines) + "\n")

    summary = {"fit_rms_a": rms_a, "fit_rms_b": rms_b,
               "gm_white_a_nv": math.sqrt(white_a) * 1e9, "gm_white_b_nv": math.sqrt(white_b) * 1e9,
               "gm_fit_error_db": max(error_a, error_b), "ring_fit_error_db": error_ring,
               "centre_a": float(fit_a[0]), "centre_b": float(fit_b[0])}
    return params, table, summary, outputs


def report(table, summary, stream=sys.stdout):
    for vdiff, count_a, count_b in table:
        stream.write(f"char vdiff_v {vdiff:+.5f} ring_a {count_a:.4f} ring_b {count_b:.4f} "
                     f"difference {count_b - count_a:+.4f}\n")
    stream.write("char " + " ".join(f"{name} {value:.6g}" for name, value in summary.items()) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.characterise",
                                     description="Fit both rings and the noise densities at this corner.")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        params, table, summary, _ = characterise(folder, supply)
    except (CharacteriseError, LevelError, OSError, ValueError) as error:
        print(f"islark.characterise: error: {error}", file=sys.stderr)
        return 1
    report(table, summary)
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    sys.stdout.write((folder / "params.txt").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
