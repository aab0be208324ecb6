# ----------------------------------------------------------------------------
# test_codes.py -- span and ramp measurement of code records
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from islark.codes import (RecordError, agreement_pct, first_codes, measure_level, measure_levels, measure_ramp,
                          measure_span, parse_record, read_record)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = "# islark code record\n# clock time_s vdiff_v valid code\n"


def span(name, **options):
    return measure_span(read_record(CASES / name), **options)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "islark.codes", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


# ----------------------------------------------------------------------------
# Committed records
# ----------------------------------------------------------------------------

def test_records_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_records", CASES / "make_records.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    for name, rows in generator.records().items():
        assert (CASES / name).read_text() == generator.HEADER + "".join(rows), name


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

def test_known_span():
    # 45, 46, ... at +250 mV and -44, -45, ... at -250 mV, 40 clocks each
    result = span("span_known.txt")

    assert result.mean_plus_codes == pytest.approx(45.5, abs=1e-12)
    assert result.mean_minus_codes == pytest.approx(-44.5, abs=1e-12)
    assert result.span_codes == pytest.approx(90.0, abs=1e-12)
    assert result.max_dev_codes == pytest.approx(0.5, abs=1e-12)
    assert result.offset_codes == pytest.approx(0.5, abs=1e-12)
    assert result.offset_mv == pytest.approx(0.5 * 500 / 90, abs=1e-9)


def test_swapped_side_gives_negative_span():
    result = span("span_swapped.txt")

    assert result.span_codes == pytest.approx(-90.0, abs=1e-12)
    assert result.mean_plus_codes == pytest.approx(-44.5, abs=1e-12)
    assert result.offset_mv == pytest.approx(-0.5 * 500 / 90, abs=1e-9)


def test_worst_departure_on_plus_level():
    # +250 mV: 45 with one 49, mean 45.1. -250 mV: -44, -46, departure 1
    result = span("span_worst_plus.txt")

    assert result.max_dev_codes == pytest.approx(3.9, abs=1e-9)
    assert result.span_codes == pytest.approx(90.1, abs=1e-9)


def test_worst_departure_on_minus_level():
    # +250 mV: 44, 46, departure 1. -250 mV: -45 with one -48, mean -45.075
    result = span("span_worst_minus.txt")

    assert result.max_dev_codes == pytest.approx(2.925, abs=1e-9)
    assert result.span_codes == pytest.approx(90.075, abs=1e-9)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match=r"-250 mV level holds 25 clocks, 40 required"):
        span("span_truncated.txt")


def test_garbled_record_fails():
    with pytest.raises(RecordError, match=r"span_garbled.txt:23: expected 5 fields"):
        span("span_garbled.txt")


def test_level_with_more_clocks_than_required_fails():
    with pytest.raises(RecordError, match=r"\+250 mV level holds 40 clocks, 20 required"):
        span("span_known.txt", clocks=20)


def test_row_off_both_levels_fails():
    record = parse_record(HEADER + "10 4.3E-06 0.25 1 45\n11 4.7E-06 0.1 1 20\n")
    with pytest.raises(RecordError, match=r"clock 11 at 0.1 V is on neither level"):
        measure_span(record, clocks=1)


def test_zero_span_fails():
    record = parse_record(HEADER + "10 4.3E-06 0.25 1 7\n11 4.7E-06 -0.25 1 7\n")
    with pytest.raises(RecordError, match=r"span is zero"):
        measure_span(record, clocks=1)


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------

def test_known_ramp():
    # code = 128 codes/V x vdiff over 65 clocks, with 3 codes added at 0 V. The
    # departure sits at the mean of vdiff, so the line keeps its slope, rises
    # by 3/65 and leaves 3 x 64/65 at that clock.
    result = measure_ramp(read_record(CASES / "ramp_known.txt"))

    assert result.gain_codes_per_v == pytest.approx(128.0, rel=1e-12)
    assert result.max_dev_codes == pytest.approx(3 * 64 / 65, abs=1e-9)
    assert result.clocks == 65


def test_falling_code_gives_negative_gain():
    record = read_record(CASES / "ramp_known.txt")
    result = measure_ramp(replace(record, code=-record.code))

    assert result.gain_codes_per_v == pytest.approx(-128.0, rel=1e-12)
    assert result.max_dev_codes == pytest.approx(3 * 64 / 65, abs=1e-9)


def test_truncated_ramp_fails():
    with pytest.raises(RecordError, match=r"short of \+/-0.25 V"):
        measure_ramp(read_record(CASES / "ramp_truncated.txt"))


def test_ramp_clock_count_is_held():
    with pytest.raises(RecordError, match=r"ramp holds 65 clocks, 64 required"):
        measure_ramp(read_record(CASES / "ramp_known.txt"), clocks=64)


# ----------------------------------------------------------------------------
# Malformed records
# ----------------------------------------------------------------------------

ROW = "10 4.296875E-06 0.25 1 45\n"


@pytest.mark.parametrize("text, message", [
    ("", r":1: expected header '# islark code record', found 'end of file'"),
    ("# islark codes\n# clock time_s vdiff_v valid code\n" + ROW, r":1: expected header"),
    ("# islark code record\n" + ROW, r":2: expected header"),
    ("# islark code record\n# clock time vdiff valid code\n" + ROW, r":2: expected header"),
    (HEADER, r"holds no clocks"),
    (HEADER + "\n\n", r"holds no clocks"),
    (HEADER + "10 4.296875E-06 0.25 45\n", r":3: expected 5 fields"),
    (HEADER + "10 4.296875E-06 0.25 1 45 0\n", r":3: expected 5 fields"),
    (HEADER + "10 4.29E-0x 0.25 1 45\n", r"time_s '4.29E-0x' is not a number"),
    (HEADER + "10 4.296875E-06 nan 1 45\n", r"vdiff_v 'nan' is not finite"),
    (HEADER + "10 4.296875E-06 0.25 1 45.5\n", r"code '45.5' is not an integer"),
    (HEADER + "10 4.296875E-06 0.25 1 4S\n", r"code '4S' is not a number"),
    (HEADER + "1.5 4.296875E-06 0.25 1 45\n", r"clock '1.5' is not an integer"),
    (HEADER + ROW + "11 4.6875E-06 0.25 0 46\n", r":4: clock 11 is marked invalid"),
    (HEADER + "10 4.296875E-06 0.25 2 45\n", r"valid '2' is neither 0 nor 1"),
    (HEADER + ROW + "10 4.6875E-06 0.25 1 46\n", r":4: clock 10 does not follow clock 10"),
    (HEADER + ROW + "9 4.6875E-06 0.25 1 46\n", r":4: clock 9 does not follow clock 10"),
    (HEADER + ROW + "11 4.296875E-06 0.25 1 46\n", r":4: time .* does not follow"),
])
def test_malformed_record_fails(text, message):
    with pytest.raises(RecordError, match=message):
        parse_record(text, "case")


def test_integer_codes_printed_as_floats_are_read():
    record = parse_record(HEADER + "10 4.3E-06 0.25 1 45.0\n11 4.7E-06 0.25 1 -3\n"
                          "12 5.1E-06 0.25 1 4.6E+01\n")
    assert record.code.tolist() == [45, -3, 46]


def test_missing_record_fails():
    with pytest.raises(RecordError, match=r"no such record"):
        read_record(CASES / "no_such_record.txt")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_span_command_prints_figures():
    result = run("span", "tests/cases/span_known.txt")

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["span_codes", "max_dev_codes", "offset_codes", "offset_mv",
                             "mean_plus_codes", "mean_minus_codes"]
    assert printed["span_codes"] == 90
    assert printed["offset_mv"] == pytest.approx(2.77778, abs=1e-5)


def test_span_command_shows_swapped_sign():
    result = run("span", "tests/cases/span_swapped.txt")

    assert result.returncode == 0, result.stderr
    assert "codes = -90\n" in result.stdout


def test_ramp_command_prints_figures():
    result = run("ramp", "tests/cases/ramp_known.txt", "--clocks", "65")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"max_dev_codes": pytest.approx(2.95385, abs=1e-5),
                                      "gain_codes_per_v": 128, "clocks": 65}


@pytest.mark.parametrize("arguments, message", [
    (("span", "tests/cases/span_truncated.txt"), "-250 mV level holds 25 clocks"),
    (("span", "tests/cases/span_garbled.txt"), "expected 5 fields"),
    (("span", "tests/cases/no_such_record.txt"), "no such record"),
    (("ramp", "tests/cases/ramp_truncated.txt"), "short of"),
])
def test_command_fails_on_bad_record(arguments, message):
    result = run(*arguments)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ----------------------------------------------------------------------------
# One DC level
# ----------------------------------------------------------------------------

def level_record(codes, vdiff=0.25):
    rows = "".join(f"{clock} {clock * 3.9e-7:.6e} {vdiff} 1 {code}\n"
                   for clock, code in enumerate(codes, start=4))
    return parse_record(HEADER + rows, "level")


def test_level_known_answer():
    # mean 61.5, the farthest clock 1.5 codes away
    result = measure_level(level_record([60, 63, 62, 61]), 0.25, clocks=4)
    assert result.mean_codes == pytest.approx(61.5, abs=1e-12)
    assert result.max_dev_codes == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("codes", [[70, 61, 62, 61, 61], [61, 61, 62, 61, 70]])
def test_level_worst_clock_in_either_place(codes):
    result = measure_level(level_record(codes), 0.25, clocks=5)
    assert result.mean_codes == pytest.approx(63.0, abs=1e-12)
    assert result.max_dev_codes == pytest.approx(7.0, abs=1e-12)


def test_level_negative_side_keeps_its_sign():
    result = measure_level(level_record([-60, -63, -62, -61], vdiff=-0.25), -0.25, clocks=4)
    assert result.mean_codes == pytest.approx(-61.5, abs=1e-12)


def test_level_with_too_few_clocks_fails():
    with pytest.raises(RecordError, match="holds 4 clocks, 40 required"):
        measure_level(level_record([60, 63, 62, 61]), 0.25, clocks=40)


def test_level_off_its_input_fails():
    with pytest.raises(RecordError, match="off the level of 0.25 V"):
        measure_level(level_record([60, 63, 62, 61], vdiff=0.125), 0.25, clocks=4)


def test_garbled_level_record_fails():
    with pytest.raises(RecordError, match="span_garbled.txt:23: expected 5 fields"):
        measure_level(read_record(CASES / "span_garbled.txt"), 0.25, clocks=40)


# ----------------------------------------------------------------------------
# Five levels and the model's agreement
# ----------------------------------------------------------------------------

FIVE = (-0.25, -0.125, 0.0, 0.125, 0.25)


def five_levels(codes_by_level, clocks=40):
    rows, clock = [], 0
    for vdiff, codes in zip(FIVE, codes_by_level):
        for code in codes[:clocks]:
            rows.append(f"{clock} {(clock + 1) / 2.56e6:.6E} {vdiff} 1 {code}\n")
            clock += 1
    return parse_record(HEADER + "".join(rows), "five levels")


def steady(mean_low, mean_high, count=40):
    return [mean_low if index % 2 == 0 else mean_high for index in range(count)]


def test_five_levels_known():
    record = five_levels([steady(-61, -60), steady(-31, -30), steady(0, 1), steady(30, 31), steady(60, 61)])
    result = measure_levels(record, FIVE)

    assert result.means == pytest.approx((-60.5, -30.5, 0.5, 30.5, 60.5))
    assert result.span_codes == pytest.approx(121.0)
    assert result.max_dev_codes == pytest.approx(0.5)
    assert result.offset_codes == pytest.approx(0.0)


@pytest.mark.parametrize("worst", [1, 3])
def test_five_levels_worst_departure_in_either_level(worst):
    levels = [[code] * 40 for code in (-60, -30, 0, 30, 60)]
    levels[worst][7] += 3
    levels[4 - worst][9] -= 2

    result = measure_levels(five_levels(levels), FIVE)

    assert result.max_dev_codes == pytest.approx(3 - 3 / 40)


def test_five_levels_swapped_sign_shows():
    record = five_levels([steady(60, 61), steady(30, 31), steady(0, 1), steady(-31, -30), steady(-61, -60)])
    assert measure_levels(record, FIVE).span_codes == pytest.approx(-121.0)


def test_five_levels_truncated_fails():
    levels = [steady(-61, -60), steady(-31, -30), steady(0, 1), steady(30, 31), steady(60, 61)]
    levels[2] = levels[2][:39]
    with pytest.raises(RecordError, match="holds 39 clocks, 40 required"):
        measure_levels(five_levels(levels), FIVE)


def test_five_levels_stray_level_fails():
    record = five_levels([steady(-61, -60), steady(-31, -30), steady(0, 1), steady(30, 31), steady(60, 61)])
    record = replace(record, vdiff=record.vdiff + 0.01)
    with pytest.raises(RecordError, match="on no level"):
        measure_levels(record, FIVE)


@pytest.mark.parametrize("model, expected", [
    ((-60.0, -30.0, 0.0, 31.2, 60.0), 1.2),
    ((-61.2, -30.0, 0.0, 30.0, 60.0), 1.2),
    ((-60.0, -30.0, 0.6, 30.0, 60.0), 0.6),
])
def test_agreement_takes_the_worst_level(model, expected):
    transistors = (-60.0, -30.0, 0.0, 30.0, 60.0)
    assert agreement_pct(transistors, model, 120.0) == pytest.approx(100 * expected / 120.0)


def test_agreement_in_percent_of_span_not_codes():
    assert agreement_pct((0.0, 60.0), (0.0, 61.2), 120.0) == pytest.approx(1.0)
    assert agreement_pct((0.0, 60.0), (0.0, 61.2), 60.0) == pytest.approx(2.0)


@pytest.mark.parametrize("model, span", [((0.0,), 120.0), ((0.0, float("nan")), 120.0), ((0.0, 1.0), 0.0)])
def test_agreement_garbled_fails(model, span):
    with pytest.raises(ValueError):
        agreement_pct((0.0, 1.0), model, span)


# ----------------------------------------------------------------------------
# First code of a job
# ----------------------------------------------------------------------------

def job(*codes):
    rows = "".join(f"{clock} {clock * 3.9e-7:.4E} 0.25 1 {code}\n" for clock, code in enumerate(codes, start=5))
    return parse_record(HEADER + rows)


def test_first_code_against_later_codes():
    result = first_codes([job(70, 74, 75, 73), job(75, 74, 74, 74)])

    assert result.first_dev_codes == pytest.approx(4.0)
    assert result.later_dev_codes == pytest.approx(1.0)


def test_first_code_needs_later_codes():
    with pytest.raises(RecordError, match="a first and later ones required"):
        first_codes([job(70)])


def test_first_codes_need_a_job():
    with pytest.raises(RecordError, match="no job records"):
        first_codes([])
