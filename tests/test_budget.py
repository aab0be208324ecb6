# ----------------------------------------------------------------------------
# test_budget.py -- error budget and span equation
# ----------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from islark.budget import (
    BudgetError, DesignPoint, characterised_corner, clock_jitter_share, corner_shares,
    curvature_share, noise_ceiling_db, fitted_code, mismatch_share, parse_operating_point, phase_noise_from_jitter,
    quantization_share, read_operating_point, ring_frequency_hz, ring_noise_vrms,
    ring_phase_noise_share, shares, sndr_db, span_codes, tone_vrms, total_vrms, transconductor_share)
from islark.params import ParamsError, read_params

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# 0.5 V x 200 / ((0.9 V + 10 uA / 100 uS)(1 + 0.25)) = 80 codes
EIGHTY = DesignPoint(centre_count=200, v_r=0.9, current=10e-6, gm=100e-6, centre_share=0.25)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "islark.budget", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def uv(vrms):
    return vrms * 1e6


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_span_equation_known_case():
    assert span_codes(EIGHTY) == pytest.approx(80.0, rel=1e-12)


def test_span_at_typical_targets():
    # 0.5 x 190 / (0.93 x 1.1)
    assert span_codes(DesignPoint()) == pytest.approx(92.864, abs=1e-3)


def test_quantization_share_by_hand():
    # 1 code is 6.25 mV at span 80. Two rings, each step/sqrt(12) shaped by
    # pi/sqrt(3 OSR^3), give 3.196 uVrms.
    by_hand = math.sqrt(2) * 6.25e-3 / math.sqrt(12) * math.pi / math.sqrt(3 * 128 ** 3)

    assert by_hand == pytest.approx(3.196e-6, rel=1e-3)
    assert quantization_share(EIGHTY) == pytest.approx(by_hand, rel=1e-4)


def test_sndr_of_known_total():
    assert sndr_db(0.125, 125e-6) == pytest.approx(60.0, abs=1e-12)
    assert sndr_db(0.125, 12.5e-6) == pytest.approx(80.0, abs=1e-12)


def test_tone_at_minus_3_dbfs():
    assert tone_vrms(DesignPoint()) == pytest.approx(0.25 / math.sqrt(2) * 10 ** -0.15, rel=1e-12)
    assert tone_vrms(DesignPoint()) == pytest.approx(0.125, rel=2e-3)


def test_transconductor_sides_add_in_power():
    point = DesignPoint(gm_noise_plus_v=30e-6, gm_noise_minus_v=40e-6)
    assert transconductor_share(point) == pytest.approx(50e-6, rel=1e-12)


def test_white_fm_matches_accumulated_period_jitter():
    # A ring with period jitter sigma per cycle gains n^2 f0^3 sigma^2 Ts counts^2
    # in one clock, white from clock to clock, so 1/OSR of it is in band.
    point = DesignPoint(flicker_fm_corner_hz=0.0, band_low_hz=1e-9)
    frequency = ring_frequency_hz(point)
    sigma = 20e-12
    point = replace(point, phase_noise_dbc_hz=phase_noise_from_jitter(sigma, frequency, 1e6),
                    phase_noise_offset_hz=1e6)

    per_clock = 14 ** 2 * frequency ** 3 * sigma ** 2 / point.clock_hz
    by_hand = math.sqrt(2 * per_clock / 128) / (span_codes(point) / 0.5)

    assert ring_phase_noise_share(point) == pytest.approx(by_hand, rel=1e-6)


def test_flicker_fm_adds_log_term():
    white = DesignPoint(flicker_fm_corner_hz=0.0)
    flicker = DesignPoint(flicker_fm_corner_hz=1e3)
    ratio = 1 + 1e3 * math.log(1e4 / 0.5) / (1e4 - 0.5)

    assert ring_phase_noise_share(flicker) / ring_phase_noise_share(white) == \
        pytest.approx(math.sqrt(ratio), rel=1e-9)


def test_clock_jitter_share_by_hand():
    # full scale x fs x jitter, shaped, whatever the span
    by_hand = 0.25 * 2.56e6 * 50e-12 * math.pi / math.sqrt(3 * 128 ** 3)

    assert clock_jitter_share(DesignPoint()) == pytest.approx(by_hand, rel=1e-4)
    assert clock_jitter_share(EIGHTY) == pytest.approx(by_hand, rel=1e-4)


def test_random_delay_mismatch_by_hand():
    # Independent interval errors of sigma give a pattern of variance
    # sigma^2 (n^2 - 1) / (12 n) about its mean.
    point = replace(EIGHTY, delay_sigma=0.05, tap_load=0.0)
    per_ring = 0.05 ** 2 * (14 ** 2 - 1) / (12 * 14)
    by_hand = math.sqrt(2 * per_ring) * math.pi / math.sqrt(3 * 128 ** 3) / (80 / 0.5)

    assert mismatch_share(point) == pytest.approx(by_hand, rel=1e-4)


def test_tap_loading_by_hand():
    # Slowing both transitions of one stage by b puts a sawtooth of 0 to 6b/7
    # twice in a cycle, whose rms about its mean is 2b/7.
    point = replace(EIGHTY, delay_sigma=0.0, tap_load=0.07)
    by_hand = math.sqrt(2) * 2 * 0.07 / 7 * math.pi / math.sqrt(3 * 128 ** 3) / (80 / 0.5)

    assert mismatch_share(point) == pytest.approx(by_hand, rel=1e-4)


def test_curvature_share_by_hand():
    point = DesignPoint(hd3_dbc=-60.0)
    assert curvature_share(point) == pytest.approx(tone_vrms(point) / 1000, rel=1e-12)


# ----------------------------------------------------------------------------
# SNDR allocation of Islark architecture, section 5.1
# ----------------------------------------------------------------------------

def test_table_quantization_share():
    # The allocation's 3 uVrms is at span 90 (1 code is 5.6 mV). It holds
    # only when both rings' quantization errors are counted, because one
    # quantizer alone gives 2.0 uVrms.
    at_ninety = DesignPoint(centre_count=90 * 0.93 * 1.1 / 0.5)

    assert span_codes(at_ninety) == pytest.approx(90.0, rel=1e-9)
    assert round(uv(quantization_share(at_ninety))) == 3
    assert round(uv(quantization_share(at_ninety)) / math.sqrt(2)) == 2
    assert round(uv(quantization_share(DesignPoint()))) == 3


def test_table_shares_at_defaults():
    table = {share.source: uv(share.vrms) for share in shares(DesignPoint())}

    assert round(table["Transconductor thermal and flicker"]) == 42
    assert round(table["Kvco curvature"]) == 79

    # The allocation gives no phase-noise figure, and the default L was set to
    # fill its 40 uVrms, so this checks only that the default still does.
    assert round(table["Ring phase noise, white and flicker FM"]) == 40


def test_table_total_and_sndr():
    table = shares(DesignPoint())
    total = total_vrms(table)

    assert round(uv(total)) == 98
    assert round(sndr_db(tone_vrms(DesignPoint()), total)) == 62


def test_table_allowances_that_the_equations_do_not_reach():
    # The allocation's 1 uVrms of clock jitter and 5 uVrms of mismatch are not
    # reproduced. The equations give 0.04 and 0.25 uVrms at 50 ps and a 2 %
    # delay sigma, so those entries are upper allowances and are held as such.
    point = DesignPoint()

    assert uv(clock_jitter_share(point)) == pytest.approx(0.040, abs=1e-3)
    assert uv(clock_jitter_share(point)) < 1
    assert uv(mismatch_share(point)) == pytest.approx(0.25, abs=0.01)
    assert uv(mismatch_share(point)) < 5


def test_sizing_target_leaves_out_centre_share():
    # The sizing targets (Islark architecture, section 2) ask about 100 codes
    # of 190 transitions per clock. The span equation gives that only without
    # the centre share (102 codes), and 92.9 codes with it.
    assert span_codes(replace(DesignPoint(), centre_share=0.0)) == pytest.approx(102.15, abs=0.01)
    assert span_codes(DesignPoint()) < 95


# ----------------------------------------------------------------------------
# Operating point file
# ----------------------------------------------------------------------------

def test_operating_point_file_feeds_span():
    point = read_operating_point(CASES / "operating_point.txt")

    assert (point.v_r, point.current, point.gm, point.centre_count) == (0.9, 1e-5, 1e-4, 200)
    assert span_codes(point) == pytest.approx(100 / 1.1, rel=1e-12)


def test_missing_operating_point_file_fails():
    with pytest.raises(BudgetError, match=r"no such parameter file"):
        read_operating_point(CASES / "no_such_operating_point.txt")


def test_garbled_operating_point_file_fails():
    with pytest.raises(BudgetError, match=r"operating_point_garbled.txt:3: expected 'name = value'"):
        read_operating_point(CASES / "operating_point_garbled.txt")


GOOD = "v_r = 0.78\ncurrent = 16e-6\ngm = 1.0667e-4\ncentre_count = 190\n"


@pytest.mark.parametrize("text, message", [
    ("", r"missing v_r, current, gm, centre_count"),
    (GOOD.replace("centre_count = 190\n", ""), r"missing centre_count"),
    (GOOD + "jitter_s = 5e-11\n", r":5: unknown name 'jitter_s'"),
    (GOOD + "gm = 1e-4\n", r":5: gm is given twice"),
    (GOOD.replace("0.78", "0.7.8"), r":1: v_r value '0.7.8' is not a number"),
    (GOOD.replace("0.78", ""), r":1: expected 'name = value'"),
    (GOOD.replace("16e-6", "-16e-6"), r":2: current must be positive"),
    (GOOD.replace("190", "nan"), r":4: centre_count must be positive and finite"),
])
def test_malformed_operating_point_fails(text, message):
    with pytest.raises(BudgetError, match=message):
        parse_operating_point(text, "case")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_budget_command_prints_table_and_span():
    result = run()

    assert result.returncode == 0, result.stderr
    assert "Kvco curvature" in result.stdout
    assert "span_codes = 92.8641\n" in result.stdout
    assert "sndr_db = " in result.stdout


def test_budget_command_reads_operating_point():
    result = run("--parameters", "tests/cases/operating_point.txt")

    assert result.returncode == 0, result.stderr
    assert "span_codes = 90.9091\n" in result.stdout


@pytest.mark.parametrize("name", ["operating_point_garbled.txt", "no_such_operating_point.txt"])
def test_budget_command_fails_on_bad_file(name):
    result = run("--parameters", f"tests/cases/{name}")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "islark.budget: error:" in result.stderr


# ----------------------------------------------------------------------------
# Shares from a characterised corner
# ----------------------------------------------------------------------------

SYNTHETIC = CASES / "params_synthetic.txt"
BAND = 1e4 - 0.5
DECADES = math.log(1e4 / 0.5)
AMPLITUDE = 0.25 * 10 ** (-3 / 20)


def synthetic(**changes):
    return {**read_params(SYNTHETIC), **changes}


def corner_table(params):
    return {share.source: share.vrms for share in corner_shares(params)[1]}


def test_synthetic_file_matches_its_generator():
    spec = importlib.util.spec_from_file_location("make_params", CASES / "make_params.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    assert SYNTHETIC.read_text() == generator.text()


def test_corner_gain_span_and_harmonics_by_hand():
    # y = 250 v + 1 v^2 + 20 v^3 + 6 about vcm. A sine of amplitude A gives
    # a fundamental of 250 A + 15 A^3, HD2 of A^2/2 and HD3 of 5 A^3.
    params = read_params(SYNTHETIC)
    corner = characterised_corner(params)
    fundamental = 250 * AMPLITUDE + 15 * AMPLITUDE ** 3

    assert corner.gain == pytest.approx(250.0, rel=1e-12)
    assert corner.span == pytest.approx(125.625, rel=1e-12)
    assert (corner.centre_a, corner.centre_b) == (220, 226)
    assert fitted_code(params, 0.25) == pytest.approx(6 + 62.5 + 0.0625 + 0.3125, rel=1e-12)
    assert fitted_code(params, -0.25) == pytest.approx(6 - 62.5 + 0.0625 - 0.3125, rel=1e-12)
    assert corner.hd2_dbc == pytest.approx(20 * math.log10(AMPLITUDE ** 2 / 2 / fundamental),
                                           abs=1e-9)
    assert corner.hd3_dbc == pytest.approx(20 * math.log10(5 * AMPLITUDE ** 3 / fundamental),
                                           abs=1e-9)


def test_corner_quantization_share_by_hand():
    # 1 code is 4 mV at 250 codes per V
    by_hand = math.sqrt(2) * 4e-3 / math.sqrt(12) * math.pi / math.sqrt(3 * 128 ** 3)

    assert uv(by_hand) == pytest.approx(2.045, abs=1e-3)
    assert corner_table(read_params(SYNTHETIC))["Quantization, first order"] == \
        pytest.approx(by_hand, rel=1e-4)


def test_corner_gm_share_by_hand():
    # each side weighted by its own slope over the mean slope, 240/250 and 260/250
    side_a = 2.5e-14 * BAND + 1e-12 * DECADES
    side_b = 1.5e-14 * BAND + 2e-12 * DECADES
    by_hand = math.sqrt(0.96 ** 2 * side_a + 1.04 ** 2 * side_b)

    assert corner_table(read_params(SYNTHETIC))["Transconductor thermal and flicker"] == \
        pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("side, weight", [("a", 0.96), ("b", 1.04)])
def test_doubled_gm_noise_shows(side, weight):
    base = corner_table(read_params(SYNTHETIC))["Transconductor thermal and flicker"]
    own = {"a": 2.5e-14 * BAND + 1e-12 * DECADES, "b": 1.5e-14 * BAND + 2e-12 * DECADES}[side]
    doubled = synthetic(**{f"gm_white_{side}": 2 * read_params(SYNTHETIC)[f"gm_white_{side}"],
                           f"gm_flicker_{side}": 2 * read_params(SYNTHETIC)[f"gm_flicker_{side}"]})

    share = corner_table(doubled)["Transconductor thermal and flicker"]
    assert share ** 2 - base ** 2 == pytest.approx(weight ** 2 * own, rel=1e-9)


def test_doubled_gm_noise_on_both_sides_scales_share_by_root_2():
    params = read_params(SYNTHETIC)
    doubled = synthetic(**{name: 2 * params[name] for name in
                           ("gm_white_a", "gm_flicker_a", "gm_white_b", "gm_flicker_b")})
    name = "Transconductor thermal and flicker"

    assert corner_table(doubled)[name] / corner_table(params)[name] == \
        pytest.approx(math.sqrt(2), rel=1e-12)


def test_noise_ceiling_leaves_out_curvature_and_assumed_shares():
    table = corner_shares(read_params(SYNTHETIC))[1]
    shares = corner_table(read_params(SYNTHETIC))
    kept = math.sqrt(shares["Quantization, first order"] ** 2 + shares["Transconductor thermal and flicker"] ** 2
                     + shares["Ring phase noise, white and flicker FM"] ** 2)

    assert noise_ceiling_db(table) == pytest.approx(20 * math.log10(tone_vrms(DesignPoint()) / kept), abs=1e-9)
    assert noise_ceiling_db(table) > sndr_db(tone_vrms(DesignPoint()), total_vrms(table))


def test_noise_ceiling_needs_every_characterised_source():
    table = [share for share in corner_shares(read_params(SYNTHETIC))[1]
             if share.source != "Ring phase noise, white and flicker FM"]

    with pytest.raises(BudgetError, match="lacks"):
        noise_ceiling_db(table)


def test_corner_ring_share_by_hand():
    # a count of N_c transitions per clock moves by N_c times the relative
    # frequency error
    relative = 2.5e-14 * BAND + 1e-12 * DECADES
    by_hand = math.sqrt((220 ** 2 + 226 ** 2) * relative) / 250
    params = read_params(SYNTHETIC)

    assert corner_table(params)["Ring phase noise, white and flicker FM"] == \
        pytest.approx(by_hand, rel=1e-12)
    assert ring_noise_vrms(params, characterised_corner(params)) == pytest.approx(by_hand, rel=1e-12)


def test_corner_keeps_assumed_jitter_and_mismatch():
    # jitter from half the fitted span, mismatch from the design point's pattern
    table = corner_table(read_params(SYNTHETIC))
    jitter = 125.625 / 2 * 2.56e6 * 50e-12 * math.pi / math.sqrt(3 * 128 ** 3) / 250

    assert table["Clock jitter against difference frequency"] == pytest.approx(jitter, rel=1e-4)
    assert table["Delay-cell mismatch and tap loading"] == \
        pytest.approx(mismatch_share(DesignPoint()) * span_codes(DesignPoint()) / 0.5 / 250,
                      rel=1e-12)


def test_corner_curvature_and_total():
    params = read_params(SYNTHETIC)
    corner, table = corner_shares(params)

    assert table[5].vrms == pytest.approx(tone_vrms(DesignPoint()) * 10 ** (corner.hd3_dbc / 20),
                                          rel=1e-12)
    assert uv(table[5].vrms) == pytest.approx(78.26, abs=0.01)
    assert uv(total_vrms(table)) == pytest.approx(83.46, abs=0.01)


def test_quadratic_fits_give_no_curvature_share():
    params = read_params(SYNTHETIC)
    quadratic = {name: value for name, value in params.items() if not name.endswith("_3")}
    quadratic["fit_order"] = 2
    corner, table = corner_shares(quadratic)

    assert corner.hd3_dbc < -250
    assert uv(table[5].vrms) < 1e-9


def test_swapped_fits_fail():
    params = read_params(SYNTHETIC)
    swapped = synthetic(fit_a_1=-params["fit_a_1"], fit_b_1=-params["fit_b_1"])

    with pytest.raises(BudgetError, match="-250 codes per V at zero input"):
        corner_shares(swapped)


def test_other_clock_fails():
    with pytest.raises(BudgetError, match="fclk_hz 2.048e.06 is not the 2.56e.06 Hz clock"):
        corner_shares(synthetic(fclk_hz=2.048e6))


def test_missing_parameter_file_fails():
    with pytest.raises(ParamsError, match="No such file"):
        read_params(CASES / "no_such_params.txt")


def test_budget_command_reads_parameter_file():
    result = run("--params", "tests/cases/params_synthetic.txt")

    assert result.returncode == 0, result.stderr
    assert "Kvco curvature" in result.stdout
    assert "corner = synthetic\n" in result.stdout
    assert "gain_codes_per_v = 250\n" in result.stdout
    assert "total_uvrms = 83.457" in result.stdout
    assert "sndr_db = 63.519" in result.stdout


@pytest.mark.parametrize("name, message", [
    ("no_such_params.txt", "No such file"),
    ("operating_point.txt", "operating_point.txt:1: expected 'name value'"),
])
def test_budget_command_fails_on_bad_parameter_file(name, message):
    result = run("--params", f"tests/cases/{name}")

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
