# ----------------------------------------------------------------------------
# budget.py -- SNDR error budget and code span
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from islark.params import read_params, transitions

RINGS = 2


class BudgetError(ValueError):
    """A parameter file that cannot be used."""


@dataclass(frozen=True)
class DesignPoint:
    """Design parameters, with the typical-corner targets as defaults. SI units."""

    # transconductor and ring
    centre_count:          float = 190.0         # transitions per clock per ring
    v_r:                   float = 0.78          # drop across R_deg
    current:               float = 16e-6         # M1
    gm:                    float = 16e-6 / 0.15  # I/gm of 0.15 V
    centre_share:          float = 0.10          # of the gm current
    transitions_per_cycle: int   = 14

    # clock and band
    clock_hz:              float = 2.56e6
    osr:                   int   = 128
    band_low_hz:           float = 0.5

    # test tone
    full_scale_v:          float = 0.25          # peak, differential
    tone_dbfs:             float = -3.0

    # error sources
    gm_noise_plus_v:       float = 30e-6
    gm_noise_minus_v:      float = 30e-6
    phase_noise_dbc_hz:    float = -106.0
    phase_noise_offset_hz: float = 1e6
    flicker_fm_corner_hz:  float = 850.0
    jitter_s:              float = 50e-12
    delay_sigma:           float = 0.02          # one transition's delay, relative
    tap_load:              float = 2.1 / 40      # kit buffer on a 40 fF tap
    hd3_dbc:               float = -64.0


@dataclass(frozen=True)
class Share:
    source: str
    vrms: float
    basis: str


# ----------------------------------------------------------------------------
# Gain and span
# ----------------------------------------------------------------------------

def span_codes(point):
    """Code at +full scale minus code at -full scale.

    A side's relative gain is 1/(V_R + I/gm), and the centre leg adds current
    that the input does not move, so
    span = 2 FS x N_c / ((V_R + I/gm)(1 + centre share)).
    """
    swing = 2 * point.full_scale_v
    return swing * point.centre_count / (
        (point.v_r + point.current / point.gm) * (1 + point.centre_share))


def gain_codes_per_v(point):
    return span_codes(point) / (2 * point.full_scale_v)


def code_step_v(point):
    return 1 / gain_codes_per_v(point)


def ring_frequency_hz(point):
    return point.centre_count * point.clock_hz / point.transitions_per_cycle


def tone_vrms(point):
    return point.full_scale_v / math.sqrt(2) * 10 ** (point.tone_dbfs / 20)


def band_hz(point):
    return point.clock_hz / (2 * point.osr)


def shaped_band_fraction(osr):
    """Fraction of a white error's power left in band by first-order noise shaping.

    The NTF is 1 - z^-1 (Data conversion in time-domain, section 2.1, eq. 4).
    Its power gain 4 sin^2(pi f/fs) integrated up to fs/(2 OSR) leaves
    (2/pi)(x - sin x) with x = pi/OSR, close to pi^2/(3 OSR^3).
    """
    x = math.pi / osr
    return 2 / math.pi * (x - math.sin(x))


def phase_noise_from_jitter(period_jitter_s, frequency_hz, offset_hz):
    """L(offset) in dBc/Hz of a white-FM oscillator, L = f0^3 sigma^2 / offset^2."""
    return 10 * math.log10(frequency_hz ** 3 * period_jitter_s ** 2 / offset_hz ** 2)


# ----------------------------------------------------------------------------
# Shares, volts rms at the differential input
# ----------------------------------------------------------------------------

def quantization_codes(point):
    """Phase quantization, first-order shaped, in codes rms.

    Each ring's phase is quantized to one transition (pi/N_phi rad), which is
    one code, so its error is uniform with 1/12 code^2 and is shaped by
    1 - z^-1 (Data conversion in time-domain, section 2.1). y = N_B - N_A
    carries the errors of both rings.
    """
    return math.sqrt(RINGS / 12 * shaped_band_fraction(point.osr))


def quantization_share(point):
    return quantization_codes(point) * code_step_v(point)


def transconductor_share(point):
    """Thermal and flicker noise of both transconductors, summed in power."""
    return math.hypot(point.gm_noise_plus_v, point.gm_noise_minus_v)


def ring_phase_noise_share(point):
    """White and flicker FM of both rings, as a phase error at the sampler.

    L(f) = L0 (f0/f)^2 (1 + fc/f) is taken as the ring's phase noise, with
    S_phi = 2 L. Phase noise enters like the quantization error and is shaped
    by 1 - z^-1 (Data conversion in time-domain, section 2.2), so white FM
    comes out white in the code and flicker FM as 1/f. The small-angle NTF is
    used. The circuit's figure is an estimate from .noise of the starving
    devices, because ngspice has no periodic noise analysis. The default L
    only fills the 40 uVrms allocation and is not a circuit figure.
    """
    band = band_hz(point)
    counts_per_rad = point.transitions_per_cycle / (2 * math.pi)
    level = 10 ** (point.phase_noise_dbc_hz / 10) * point.phase_noise_offset_hz ** 2

    density = counts_per_rad ** 2 * 2 * level * (2 * math.pi / point.clock_hz) ** 2
    power = density * ((band - point.band_low_hz)
                       + point.flicker_fm_corner_hz * math.log(band / point.band_low_hz))
    return math.sqrt(RINGS * power) / gain_codes_per_v(point)


def difference_frequency_hz(point):
    """f_B - f_A at full-scale input, from y = n (f_B - f_A) / fs."""
    return span_codes(point) / 2 * point.clock_hz / point.transitions_per_cycle


def clock_jitter_codes(point, span):
    """Clock jitter against the difference frequency at full scale, in codes rms.

    Every tap of both rings is sampled on the same clock edge, so an edge
    error dt moves y by n (f_B - f_A) dt and the common frequency cancels.
    From y = n (f_B - f_A) / fs, n (f_B - f_A) is span/2 x fs at full scale.
    The error sits on the sampled phase, so it is first-order shaped like
    quantization. A full-scale input is taken, which bounds a tone.
    """
    error = span / 2 * point.clock_hz * point.jitter_s
    return error * math.sqrt(shaped_band_fraction(point.osr))


def clock_jitter_share(point):
    return clock_jitter_codes(point, span_codes(point)) / gain_codes_per_v(point)


def phase_pattern_map(transitions):
    """Phase error at each transition of a cycle per relative delay error, about its mean.

    Transition j nominally falls at j/n of the cycle, so a relative error d_i
    of interval i moves it by sum(d_i, i < j) - (j/n) sum(d_i) transitions.
    """
    index = np.arange(transitions)
    bridge = (index[np.newaxis, :] < index[:, np.newaxis]) - index[:, np.newaxis] / transitions
    return bridge - bridge.mean(axis=0)


def mismatch_codes(point):
    """Delay-cell mismatch and tap loading as a fixed phase pattern, first-order shaped.

    Mismatch of the delay cells is an error added to the phase (Data
    conversion in time-domain, section 2.2). The n transition delays of a
    ring are taken as independent with relative sigma delay_sigma, and tap
    loading slows both transitions of the stage that drives tap 0 by
    tap_load. With a busy phase every position of the pattern is visited
    equally, so the pattern acts as a white error of its own variance.
    """
    transitions = point.transitions_per_cycle
    pattern = phase_pattern_map(transitions)

    random = point.delay_sigma ** 2 * np.sum(pattern ** 2) / transitions

    loading = np.zeros(transitions)
    loading[[0, transitions // 2]] = point.tap_load
    fixed = np.mean((pattern @ loading) ** 2)

    per_ring = random + fixed
    return math.sqrt(RINGS * per_ring * shaped_band_fraction(point.osr))


def mismatch_share(point):
    return mismatch_codes(point) / gain_codes_per_v(point)


def curvature_share(point):
    """Kvco curvature, from HD3 relative to the tone. Even orders cancel between the sides."""
    return tone_vrms(point) * 10 ** (point.hd3_dbc / 20)


# ----------------------------------------------------------------------------
# Shares at a characterised corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:     str
    gain:     float   # codes per V at zero input
    span:     float   # codes, +full scale minus -full scale
    centre_a: float   # transitions per clock at vcm
    centre_b: float
    hd2_dbc:  float
    hd3_dbc:  float


def fitted_code(params, vdiff):
    """y = N_B(vcm - v/2) - N_A(vcm + v/2) from the ring fits."""
    vcm = params["vcm_v"]
    return transitions(params, "b", vcm - vdiff / 2) - transitions(params, "a", vcm + vdiff / 2)


def fitted_harmonics(params, amplitude_v):
    """Amplitudes in codes of the first three harmonics of y for a sine input.

    Sixty-four points per period hold every harmonic of a fit up to order 8
    without aliasing, so the result is exact.
    """
    points = 64
    vdiff = amplitude_v * np.sin(2 * np.pi * np.arange(points) / points)
    spectrum = np.fft.rfft(fitted_code(params, vdiff))
    return 2 * np.abs(spectrum[1:4]) / points


def band_power(white, flicker, point):
    """Integral of white + flicker/f over the band, from band_low_hz."""
    high = band_hz(point)
    return white * (high - point.band_low_hz) + flicker * math.log(high / point.band_low_hz)


def _dbc(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def characterised_corner(params, point=DesignPoint()):
    source = f"corner {params['corner']}"
    if not math.isclose(params["fclk_hz"], point.clock_hz, rel_tol=1e-9):
        raise BudgetError(
            f"{source}: fclk_hz {params['fclk_hz']:g} is not the {point.clock_hz:g} Hz clock")

    # ring A falls with vinp, so both slopes are negative
    gain = -(params["fit_a_1"] + params["fit_b_1"]) / 2
    if gain <= 0:
        raise BudgetError(
            f"{source}: the fits give {gain:g} codes per V at zero input, so y does not "
            f"rise with vinp - vinn")

    first, second, third = fitted_harmonics(params, tone_vrms(point) * math.sqrt(2))
    span = fitted_code(params, point.full_scale_v) - fitted_code(params, -point.full_scale_v)
    return Corner(name=params["corner"], gain=gain, span=float(span),
                  centre_a=params["fit_a_0"], centre_b=params["fit_b_0"],
                  hd2_dbc=_dbc(second / first), hd3_dbc=_dbc(third / first))


def ring_noise_vrms(params, corner, point=DesignPoint()):
    """Ring phase-noise share of one corner, both rings at their centre counts."""
    ring = band_power(params["ring_white"], params["ring_flicker"], point)
    return math.sqrt((corner.centre_a ** 2 + corner.centre_b ** 2) * ring) / corner.gain


def corner_shares(params, point=DesignPoint()):
    """Shares of one corner, from its ring fits and noise densities.

    A side's own input noise moves y by its own slope, so it is referred to
    the differential input by that slope over the mean of both. Ring
    relative frequency noise y_r moves a ring's count per clock by N_c y_r,
    because the count is its frequency averaged over one clock. Clock jitter
    and delay-cell mismatch are not characterised and keep the assumed
    basis of the design point.
    """
    corner = characterised_corner(params, point)
    weights = {side: -params[f"fit_{side}_1"] / corner.gain for side in ("a", "b")}
    sides = {side: band_power(params[f"gm_white_{side}"], params[f"gm_flicker_{side}"], point)
             for side in ("a", "b")}

    gm = math.sqrt(sum(weights[side] ** 2 * sides[side] for side in sides))
    phase = ring_noise_vrms(params, corner, point)
    curvature = tone_vrms(point) * 10 ** (corner.hd3_dbc / 20)

    step_mv = 1e3 / corner.gain
    table = [
        Share("Quantization, first order", quantization_codes(point) / corner.gain,
              f"OSR {point.osr}, 1 code is {step_mv:.2f} mV from the fits, both rings"),
        Share("Transconductor thermal and flicker", gm,
              f"{math.sqrt(sides['a']) * 1e6:.2f} and {math.sqrt(sides['b']) * 1e6:.2f} uVrms "
              f"at each side's own input"),
        Share("Ring phase noise, white and flicker FM", phase,
              f"centre {corner.centre_a:.0f} and {corner.centre_b:.0f} transitions per clock, "
              f"estimate from .noise"),
        Share("Clock jitter against difference frequency",
              clock_jitter_codes(point, corner.span) / corner.gain,
              f"{point.jitter_s * 1e12:g} ps rms assumed, not characterised"),
        Share("Delay-cell mismatch and tap loading", mismatch_codes(point) / corner.gain,
              f"{point.delay_sigma * 100:g} % delay sigma, {point.tap_load * 100:.1f} % tap load "
              f"assumed, not characterised"),
        Share("Kvco curvature", curvature,
              f"HD3 {corner.hd3_dbc:.1f} dBc from the fits (HD2 {corner.hd2_dbc:.1f} dBc "
              f"not counted)"),
    ]
    return corner, table


# ----------------------------------------------------------------------------
# Table and SNDR
# ----------------------------------------------------------------------------

def shares(point):
    step_mv = code_step_v(point) * 1e3
    return [
        Share("Quantization, first order", quantization_share(point),
              f"OSR {point.osr}, 1 code is {step_mv:.2f} mV, both rings"),
        Share("Transconductor thermal and flicker", transconductor_share(point),
              f"{point.gm_noise_plus_v * 1e6:g} and {point.gm_noise_minus_v * 1e6:g} uVrms"),
        Share("Ring phase noise, white and flicker FM", ring_phase_noise_share(point),
              f"{point.phase_noise_dbc_hz:g} dBc/Hz at {point.phase_noise_offset_hz / 1e6:g} MHz, "
              f"1/f3 corner {point.flicker_fm_corner_hz:g} Hz, estimate from .noise"),
        Share("Clock jitter against difference frequency", clock_jitter_share(point),
              f"{point.jitter_s * 1e12:g} ps rms, "
              f"{difference_frequency_hz(point) / 1e6:.2f} MHz at full scale"),
        Share("Delay-cell mismatch and tap loading", mismatch_share(point),
              f"{point.delay_sigma * 100:g} % delay sigma, {point.tap_load * 100:.1f} % tap load"),
        Share("Kvco curvature", curvature_share(point),
              f"HD3 {point.hd3_dbc:g} dBc"),
    ]


def total_vrms(table):
    return math.sqrt(sum(share.vrms ** 2 for share in table))


# The sources that a post-correction of the curvature leaves, all of them
# characterised: the tone's SNDR with no distortion at all.
CEILING = ("Quantization, first order", "Transconductor thermal and flicker",
           "Ring phase noise, white and flicker FM")


def noise_ceiling_db(table, point=DesignPoint()):
    kept = [share for share in table if share.source in CEILING]
    if sorted(share.source for share in kept) != sorted(CEILING):
        raise BudgetError(f"the table lacks one of {', '.join(CEILING)}")
    return sndr_db(tone_vrms(point), total_vrms(kept))


def sndr_db(signal_vrms, noise_vrms):
    return 20 * math.log10(signal_vrms / noise_vrms)


def format_table(table):
    width = max(len(share.source) for share in table)
    lines = [f"{'Source':<{width}}  {'uVrms':>7}  Basis"]
    for share in table:
        lines.append(f"{share.source:<{width}}  {share.vrms * 1e6:7.2f}  {share.basis}")
    lines.append(f"{'Total':<{width}}  {total_vrms(table) * 1e6:7.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Operating point file
# ----------------------------------------------------------------------------

OPERATING_POINT = ("v_r", "current", "gm", "centre_count")


def parse_operating_point(text, source="parameters"):
    """Read v_r, current, gm and centre_count, in SI units, from name = value lines."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        name, equals, field = (part.strip() for part in line.partition("="))
        if not equals or not name or not field:
            raise BudgetError(f"{where}: expected 'name = value', found {line.strip()!r}")
        if name not in OPERATING_POINT:
            raise BudgetError(
                f"{where}: unknown name {name!r}, expected one of {', '.join(OPERATING_POINT)}")
        if name in values:
            raise BudgetError(f"{where}: {name} is given twice")

        try:
            value = float(field)
        except ValueError:
            raise BudgetError(f"{where}: {name} value {field!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{where}: {name} must be positive and finite, not {field!r}")
        values[name] = value

    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise BudgetError(f"{source}: missing {', '.join(missing)}")
    return values


def read_operating_point(path, base=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read the parameter file ({error})") from None
    return replace(base or DesignPoint(), **parse_operating_point(text, str(path)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m islark.budget",
        description="Print the SNDR error budget and the code span.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--parameters", metavar="FILE",
                        help="operating point, name = value lines giving "
                             + ", ".join(OPERATING_POINT))
    source.add_argument("--params", metavar="FILE",
                        help="model parameter file of one corner, whose ring fits and "
                             "noise densities set the shares")
    arguments = parser.parse_args(argv)

    try:
        if arguments.params:
            point = DesignPoint()
            corner, table = corner_shares(read_params(arguments.params), point)
        else:
            point = (read_operating_point(arguments.parameters) if arguments.parameters
                     else DesignPoint())
            table = shares(point)
    except ValueError as error:
        print(f"islark.budget: error: {error}", file=sys.stderr)
        return 1

    total = total_vrms(table)
    print(format_table(table))
    print()
    if arguments.params:
        print(f"corner = {corner.name}")
        print(f"span_codes = {corner.span:.6g}")
        print(f"gain_codes_per_v = {corner.gain:.6g}")
        print(f"step_mv = {1e3 / corner.gain:.6g}")
        print(f"hd2_dbc = {corner.hd2_dbc:.6g}")
        print(f"hd3_dbc = {corner.hd3_dbc:.6g}")
    else:
        print(f"span_codes = {span_codes(point):.6g}")
        print(f"step_mv = {code_step_v(point) * 1e3:.6g}")
        print(f"ring_frequency_mhz = {ring_frequency_hz(point) / 1e6:.6g}")
    print(f"tone_mvrms = {tone_vrms(point) * 1e3:.6g}")
    print(f"total_uvrms = {total * 1e6:.6g}")
    print(f"sndr_db = {sndr_db(tone_vrms(point), total):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
