# ----------------------------------------------------------------------------
# codes.py -- code-record averaging for the whole-circuit benches
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

HEADER = ("# islark code record", "# clock time_s vdiff_v valid code")
FIELDS = HEADER[1].split()[1:]

LEVEL_V = 0.25
SWING_MV = 2 * LEVEL_V * 1e3


class RecordError(ValueError):
    """A code record that cannot be measured."""


@dataclass(frozen=True)
class Record:
    source: str
    clock: np.ndarray
    time: np.ndarray
    vdiff: np.ndarray
    code: np.ndarray


@dataclass(frozen=True)
class Span:
    span_codes: float
    max_dev_codes: float
    offset_codes: float
    offset_mv: float
    mean_plus_codes: float
    mean_minus_codes: float


@dataclass(frozen=True)
class Level:
    mean_codes: float
    max_dev_codes: float


@dataclass(frozen=True)
class Ramp:
    max_dev_codes: float
    gain_codes_per_v: float
    clocks: int


# ----------------------------------------------------------------------------
# Record reading
# ----------------------------------------------------------------------------

def _number(field, name, where):
    try:
        value = float(field)
    except ValueError:
        raise RecordError(f"{where}: {name} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} {field!r} is not finite")
    return value


def _integer(field, name, where):
    value = _number(field, name, where)
    if not value.is_integer():
        raise RecordError(f"{where}: {name} {field!r} is not an integer")
    return int(value)


def parse_record(text, source="record"):
    """Read the text of a code record. Every row must be a valid clock."""
    lines = text.splitlines()

    # header
    for index, expected in enumerate(HEADER):
        found = lines[index] if index < len(lines) else "end of file"
        if " ".join(found.split()) != expected:
            raise RecordError(
                f"{source}:{index + 1}: expected header {expected!r}, found {found!r}")

    # rows
    rows = []
    for number, line in enumerate(lines[len(HEADER):], start=len(HEADER) + 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != len(FIELDS):
            raise RecordError(
                f"{where}: expected {len(FIELDS)} fields ({' '.join(FIELDS)}), "
                f"found {len(fields)}")

        clock = _integer(fields[0], "clock", where)
        time = _number(fields[1], "time_s", where)
        vdiff = _number(fields[2], "vdiff_v", where)
        valid = _integer(fields[3], "valid", where)
        code = _integer(fields[4], "code", where)

        if valid == 0:
            raise RecordError(f"{where}: clock {clock} is marked invalid (valid = 0)")
        if valid != 1:
            raise RecordError(f"{where}: valid {fields[3]!r} is neither 0 nor 1")
        if rows and clock <= rows[-1][0]:
            raise RecordError(f"{where}: clock {clock} does not follow clock {rows[-1][0]}")
        if rows and time <= rows[-1][1]:
            raise RecordError(f"{where}: time {time:g} s does not follow {rows[-1][1]:g} s")
        rows.append((clock, time, vdiff, code))

    if not rows:
        raise RecordError(f"{source}: the record holds no clocks")
    clock, time, vdiff, code = (np.array(column) for column in zip(*rows))
    return Record(source, clock, time, vdiff, code)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None
    return parse_record(text, str(path))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def measure_span(record, clocks=40, tolerance=1e-3):
    """Mean code at +250 mV minus that at -250 mV, and the spread of each level.

    Every row must sit on one of the two levels, so the bench leaves its
    settling clocks out of the record.
    """
    if clocks < 1:
        raise ValueError(f"clocks per level must be positive, not {clocks}")
    if not 0 <= tolerance < LEVEL_V:
        raise ValueError(f"level tolerance {tolerance:g} V is out of range")

    # group by level
    plus = np.abs(record.vdiff - LEVEL_V) <= tolerance
    minus = np.abs(record.vdiff + LEVEL_V) <= tolerance
    stray = np.flatnonzero(~(plus | minus))
    if stray.size:
        row = stray[0]
        raise RecordError(
            f"{record.source}: clock {record.clock[row]} at {record.vdiff[row]:g} V is on "
            f"neither level (+/-{LEVEL_V:g} V within {tolerance * 1e3:g} mV)")

    levels = []
    for name, members in ((f"+{LEVEL_V * 1e3:g} mV", plus), (f"-{LEVEL_V * 1e3:g} mV", minus)):
        count = int(members.sum())
        if count != clocks:
            raise RecordError(
                f"{record.source}: the {name} level holds {count} clocks, {clocks} required")
        levels.append(record.code[members].astype(float))

    # means and departures
    mean_plus, mean_minus = (level.mean() for level in levels)
    span = mean_plus - mean_minus
    if span == 0:
        raise RecordError(f"{record.source}: the span is zero, so the offset has no input value")
    offset = (mean_plus + mean_minus) / 2
    max_dev = max(np.abs(level - level.mean()).max() for level in levels)

    return Span(span_codes=float(span),
                max_dev_codes=float(max_dev),
                offset_codes=float(offset),
                offset_mv=float(offset * SWING_MV / span),
                mean_plus_codes=float(mean_plus),
                mean_minus_codes=float(mean_minus))


@dataclass(frozen=True)
class Levels:
    span_codes: float
    max_dev_codes: float
    offset_codes: float
    offset_mv: float
    means: tuple


def measure_levels(record, levels_v, clocks=40, tolerance=1e-3):
    """Mean code of every DC level, the span between +-250 mV and the largest departure."""
    levels_v = tuple(float(level) for level in levels_v)
    if LEVEL_V not in levels_v or -LEVEL_V not in levels_v:
        raise ValueError(f"the levels must hold +-{LEVEL_V:g} V for the span")
    if clocks < 1:
        raise ValueError(f"clocks per level must be positive, not {clocks}")

    nearest = np.abs(record.vdiff[:, None] - np.array(levels_v)[None, :])
    stray = np.flatnonzero(nearest.min(axis=1) > tolerance)
    if stray.size:
        row = stray[0]
        raise RecordError(f"{record.source}: clock {record.clock[row]} at {record.vdiff[row]:g} V is on no level")
    member = nearest.argmin(axis=1)

    means, max_dev = [], 0.0
    for index, level in enumerate(levels_v):
        codes = record.code[member == index].astype(float)
        if codes.size != clocks:
            raise RecordError(f"{record.source}: the {level * 1e3:+g} mV level holds {codes.size} clocks, "
                              f"{clocks} required")
        means.append(float(codes.mean()))
        max_dev = max(max_dev, float(np.abs(codes - codes.mean()).max()))

    plus, minus = means[levels_v.index(LEVEL_V)], means[levels_v.index(-LEVEL_V)]
    span = plus - minus
    if span == 0:
        raise RecordError(f"{record.source}: the span is zero, so the offset has no input value")
    offset = (plus + minus) / 2
    return Levels(span_codes=span, max_dev_codes=max_dev, offset_codes=offset,
                  offset_mv=offset * SWING_MV / span, means=tuple(means))


@dataclass(frozen=True)
class FirstCodes:
    first_dev_codes: float
    later_dev_codes: float


def first_codes(records):
    """Each job's first code against the mean of its later codes.

    The first code is read one lead after en, so a bias that still settles
    there shows as a first code further from the mean than any later one."""
    if not records:
        raise RecordError("no job records to compare")
    first, later = 0.0, 0.0
    for record in records:
        codes = record.code.astype(float)
        if codes.size < 2:
            raise RecordError(f"{record.source}: {codes.size} code read, a first and later ones required")
        mean = codes[1:].mean()
        first = max(first, float(abs(codes[0] - mean)))
        later = max(later, float(np.abs(codes[1:] - mean).max()))
    return FirstCodes(first_dev_codes=first, later_dev_codes=later)


def agreement_pct(transistor_means, model_means, span):
    """Largest model-minus-transistor difference of a level's mean, in % of the transistor span."""
    transistor_means, model_means = np.asarray(transistor_means, float), np.asarray(model_means, float)
    if transistor_means.shape != model_means.shape or transistor_means.size == 0:
        raise ValueError("the model and the transistors must give the same levels")
    if not np.all(np.isfinite(model_means)) or not np.all(np.isfinite(transistor_means)):
        raise ValueError("a level's mean is not finite")
    if span <= 0:
        raise ValueError(f"the span must be positive, not {span:g}")
    return float(100 * np.abs(model_means - transistor_means).max() / span)


def measure_level(record, vdiff, clocks=40, tolerance=1e-3):
    """Mean code of one DC level and the largest departure of a clock from it."""
    count = record.code.size
    if count != clocks:
        raise RecordError(f"{record.source}: the level holds {count} clocks, {clocks} required")
    stray = np.flatnonzero(np.abs(record.vdiff - vdiff) > tolerance)
    if stray.size:
        row = stray[0]
        raise RecordError(
            f"{record.source}: clock {record.clock[row]} at {record.vdiff[row]:g} V is off "
            f"the level of {vdiff:g} V by more than {tolerance * 1e3:g} mV")
    codes = record.code.astype(float)
    mean = codes.mean()
    return Level(mean_codes=float(mean), max_dev_codes=float(np.abs(codes - mean).max()))


def measure_ramp(record, clocks=None, reach=10e-3):
    """Largest departure of one clock's code from a least-squares line over a full-scale ramp."""
    count = record.code.size
    if clocks is not None and count != clocks:
        raise RecordError(f"{record.source}: the ramp holds {count} clocks, {clocks} required")
    if count < 3:
        raise RecordError(f"{record.source}: a line fit needs at least 3 clocks, found {count}")

    low, high = record.vdiff.min(), record.vdiff.max()
    if low > -LEVEL_V + reach or high < LEVEL_V - reach:
        raise RecordError(
            f"{record.source}: the ramp runs from {low:+g} V to {high:+g} V, short of "
            f"+/-{LEVEL_V:g} V by more than {reach * 1e3:g} mV")

    # least-squares line
    x = record.vdiff - record.vdiff.mean()
    y = record.code - record.code.mean()
    gain = np.sum(x * y) / np.sum(x * x)
    residual = y - gain * x

    return Ramp(max_dev_codes=float(np.abs(residual).max()),
                gain_codes_per_v=float(gain),
                clocks=int(count))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m islark.codes",
        description="Measure a code record written by a whole-circuit bench.")
    modes = parser.add_subparsers(dest="mode", required=True)

    span = modes.add_parser("span", help="mean codes at +250 mV and -250 mV")
    span.add_argument("record")
    span.add_argument("--clocks", type=int, default=40, help="clocks each level must hold")
    span.add_argument("--tolerance-mv", type=float, default=1.0,
                      help="how far vdiff may sit from a level")

    ramp = modes.add_parser("ramp", help="departure from a line over a full-scale ramp")
    ramp.add_argument("record")
    ramp.add_argument("--clocks", type=int, help="clocks the ramp must hold")
    ramp.add_argument("--reach-mv", type=float, default=10.0,
                      help="how near each end of full scale the ramp must come")

    arguments = parser.parse_args(argv)
    try:
        record = read_record(arguments.record)
        if arguments.mode == "span":
            result = measure_span(record, arguments.clocks, arguments.tolerance_mv * 1e-3)
        else:
            result = measure_ramp(record, arguments.clocks, arguments.reach_mv * 1e-3)
    except ValueError as error:
        print(f"islark.codes: error: {error}", file=sys.stderr)
        return 1

    for name, value in asdict(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
