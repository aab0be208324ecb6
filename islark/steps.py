# ----------------------------------------------------------------------------
# steps.py -- spacing of each ring's SAFF events, and the code bound it sets
# ----------------------------------------------------------------------------

# SAFF k decides on tap k against tap k + 1, so a ring's phase is read as the
# count of the crossings of those pairs, 14 in a ring period. Where rising and
# falling edges have unequal slews the crossings do not fall evenly in time,
# and a ring's reading error is wider than one transition. One ring's error
# spans W transitions, W being 1 plus the spread of the events about an even
# grid. A code is the advance of ring B less that of ring A over one clock,
# each advance read with an error between -W and W, so one clock's code lies
# within W_a + W_b of the mean code: 2 codes for even events.

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from islark.dc import level_name
from islark.gate import SHORT, cost_lines, ledger
from islark.levels import LevelError, environment, run_deck, write_deck

LEVELS_V = (-0.25, 0.25)
STAGES = 7
EVENTS = 2 * STAGES
TCLK_S = 390.625e-9
SETTLE_S = 200e-9
MIN_PERIODS = 4
# Expected CPU seconds of one level, a short job at the gate.
LEVEL_COST_S = 180


class StepsError(RuntimeError):
    """Tap data that give no usable event spacing."""


@dataclass(frozen=True)
class Steps:
    short: float
    long: float
    width: float
    mean_s: float
    pattern: tuple

    @property
    def per_clock(self):
        return TCLK_S / self.mean_s


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

# Times at which first - second changes sign, either way, interpolated.
def pair_crossings(time, first, second):
    difference = np.asarray(first) - np.asarray(second)
    above = difference >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def ring_events(time, taps):
    if len(taps) != STAGES:
        raise StepsError(f"a ring has {STAGES} taps, not {len(taps)}")
    return np.sort(np.concatenate([pair_crossings(time, taps[k], taps[(k + 1) % STAGES])
                                   for k in range(STAGES)]))


# Steps and width in units of the mean step, from a straight line through
# the event times against their count.
def measure_steps(events, name):
    events = np.asarray(events)
    events = events[events > SETTLE_S]
    if len(events) < MIN_PERIODS * 2 * STAGES:
        raise StepsError(f"{name}: {len(events)} events after {SETTLE_S * 1e9:.0f} ns, "
                         f"at least {MIN_PERIODS * 2 * STAGES} needed")
    count = np.arange(len(events))
    slope, intercept = np.polyfit(count, events, 1)
    if slope <= 0:
        raise StepsError(f"{name}: the events do not advance")
    steps = np.diff(events) / slope
    place = (events - intercept) / slope - count
    pattern = tuple(float(place[position::EVENTS].mean()) for position in range(EVENTS))
    return Steps(short=float(steps.min()), long=float(steps.max()),
                 width=float(1 + place.max() - place.min()), mean_s=float(slope), pattern=pattern)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Rise and fall time of one tap, 20 to 80 % of the supply, each the mean
# over its edges after settling. Each edge is timed from its crossing of the
# first level to the next crossing of the second.
def level_crossings(time, voltage, level, rising):
    voltage = np.asarray(voltage)
    above = voltage >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_time(time, voltage, start, stop, rising, name):
    starts = level_crossings(time, voltage, start, rising)
    stops = level_crossings(time, voltage, stop, rising)
    starts = starts[starts > SETTLE_S]
    spans = [stops[stops > moment][0] - moment for moment in starts if np.any(stops > moment)]
    if len(spans) < MIN_PERIODS:
        raise StepsError(f"{name}: {len(spans)} {'rising' if rising else 'falling'} edges after "
                         f"{SETTLE_S * 1e9:.0f} ns, at least {MIN_PERIODS} needed")
    return float(np.mean(spans))


# A ring's rise over fall time: its taps' mean rise over their mean fall.
def edge_ratio(time, taps, supply, name):
    if supply <= 0:
        raise StepsError(f"{name}: the supply is {supply!r} V")
    low, high = 0.2 * supply, 0.8 * supply
    rises = [edge_time(time, tap, low, high, True, f"{name} tap {index}") for index, tap in enumerate(taps)]
    falls = [edge_time(time, tap, high, low, False, f"{name} tap {index}") for index, tap in enumerate(taps)]
    return float(np.mean(rises) / np.mean(falls))


# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

# Fewest and most events in one clock over every start phase, for a ring
# whose events repeat its pattern at its measured rate. The pattern is in
# mean steps, so a clock spans per_clock of them.
def clock_counts(steps):
    pattern = np.asarray(steps.pattern, dtype=float)
    if pattern.shape != (EVENTS,) or not np.all(np.isfinite(pattern)):
        raise StepsError(f"an event pattern holds {EVENTS} finite offsets, not {steps.pattern!r}")
    if not np.isfinite(steps.mean_s) or steps.mean_s <= 0:
        raise StepsError(f"a ring's mean step is {steps.mean_s!r} s")
    if np.ptp(pattern) >= EVENTS / 2:
        raise StepsError(f"an event pattern spreads over {np.ptp(pattern):.3g} steps")

    per_clock = steps.per_clock
    periods = int(np.ceil(per_clock / EVENTS)) + 2
    place = np.sort(np.arange(periods * EVENTS) + np.tile(pattern, periods))
    first = np.arange(EVENTS)
    ends = place[first] + per_clock
    most = np.searchsorted(place, ends, "left") - first
    fewest = np.searchsorted(place, ends, "right") - first - 1
    return int(fewest.min()), int(most.max())


# Largest departure of one clock's code from its mean. The rings' phases are
# independent, so either ring's count can take its extreme at once.
def reach_codes(ring_a, ring_b):
    fewest_a, most_a = clock_counts(ring_a)
    fewest_b, most_b = clock_counts(ring_b)
    mean = ring_b.per_clock - ring_a.per_clock
    return max(most_b - fewest_a - mean, mean - (fewest_b - most_a))


def load_taps(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise StepsError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 * STAGES or len(data) < 100:
        raise StepsError(f"{path}: expected {4 * STAGES} columns of tap data, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(2 * STAGES)]


# Event spacing of ring A and ring B from one level's tap file.
def read_taps(path):
    time, values = load_taps(path)
    return (measure_steps(ring_events(time, values[:STAGES]), f"{path.parent.name} ring A"),
            measure_steps(ring_events(time, values[STAGES:]), f"{path.parent.name} ring B"))


# Rise over fall time of ring A and ring B from the same file.
def read_edge_ratios(path, supply):
    time, values = load_taps(path)
    return (edge_ratio(time, values[:STAGES], supply, f"{path.parent.name} ring A"),
            edge_ratio(time, values[STAGES:], supply, f"{path.parent.name} ring B"))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.steps",
                                     description="Spacing of both rings' SAFF events at the full-scale levels.")
    parser.add_argument("template", type=Path)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        out = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        folders = []
        for level in LEVELS_V:
            folder = out / level_name(level)
            write_deck(arguments.template, folder, [("vdiff", f"{level:.6g}")], datapath=False)
            folders.append(folder)
        with ThreadPoolExecutor(len(folders)) as pool:
            list(pool.map(lambda folder: run_deck(folder, SHORT, LEVEL_COST_S), folders))
        results = [read_taps(folder / "taps.txt") for folder in folders]
        ratios = [read_edge_ratios(folder / "taps.txt", supply) for folder in folders]
        reaches = [reach_codes(*rings) for rings in results]
    except (LevelError, StepsError, OSError, ValueError) as error:
        print(f"islark.steps: error: {error}", file=sys.stderr)
        return 1

    for level, rings, pair, reach in zip(LEVELS_V, results, ratios, reaches):
        text = " ".join(f"ring_{side} per_clock {steps.per_clock:.2f} short {steps.short:.3f} "
                        f"long {steps.long:.3f} width {steps.width:.3f} rise_over_fall {ratio:.3f}"
                        for side, steps, ratio in zip("ab", rings, pair))
        print(f"level {level * 1e3:+6.0f} mV {text} bound {rings[0].width + rings[1].width:.3f} "
              f"reach {reach:.3f}")
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    every = [steps for rings in results for steps in rings]
    figures = {"short_step": min(steps.short for steps in every),
               "long_step": max(steps.long for steps in every),
               "bound_codes": max(ring_a.width + ring_b.width for ring_a, ring_b in results),
               "reach_codes": max(reaches),
               "edge_ratio_min": min(min(pair) for pair in ratios),
               "edge_ratio_max": max(max(pair) for pair in ratios)}
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
