# ----------------------------------------------------------------------------
# test_steps.py -- spacing of the SAFF events and the code bound
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from islark.steps import (EVENTS, STAGES, TCLK_S, Steps, StepsError, clock_counts, edge_ratio, level_crossings,
                          measure_steps, pair_crossings, reach_codes, read_edge_ratios, read_taps, ring_events)

SUPPLY = 1.8
STEP_S = 5e-12


# A ring of seven inverters whose outputs ramp linearly through half supply.
# A stage's output crosses rise_s or fall_s after its input did, as it rises
# or falls, and its ramp lasts ramp_rise_s or ramp_fall_s.
def ring(rise_s, fall_s, ramp_rise_s, ramp_fall_s, periods=12):
    period_s = STAGES * (rise_s + fall_s)
    start_s = 200e-9 - 2 * period_s
    centres = [[] for _ in range(STAGES)]
    centres[0].append((start_s, 1))
    now, tap, direction = start_s, 0, 1
    for _ in range(periods * 2 * STAGES):
        tap, direction = (tap + 1) % STAGES, 1 - direction
        now += rise_s if direction else fall_s
        centres[tap].append((now, direction))
    time = np.arange(0.0, now - period_s / 2, STEP_S)
    waves = []
    for edges in centres:
        points_t, points_v = [0.0], [SUPPLY * (1 - edges[0][1])]
        for centre, rising in edges:
            ramp = ramp_rise_s if rising else ramp_fall_s
            points_t += [centre - ramp / 2, centre + ramp / 2]
            points_v += [0.0, SUPPLY] if rising else [SUPPLY, 0.0]
        waves.append(np.interp(time, points_t, points_v))
    return time, waves


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_pair_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    first = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    second = np.array([0.5, 0.5, 0.5, 0.5, 0.5])
    assert pair_crossings(time, first, second) == pytest.approx([0.5, 2.5])


def test_a_ring_needs_seven_taps():
    time = np.arange(10.0)
    with pytest.raises(StepsError, match="7 taps"):
        ring_events(time, [time] * 6)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_even_events_give_a_width_of_one():
    steps = measure_steps(300e-9 + np.arange(100) * 2e-9, "even")
    assert steps.short == pytest.approx(1.0)
    assert steps.long == pytest.approx(1.0)
    assert steps.width == pytest.approx(1.0)


def test_alternating_steps_widen_the_error():
    events = 300e-9 + np.cumsum(np.tile([0.5, 1.5], 50)) * 2e-9
    steps = measure_steps(events, "uneven")
    assert steps.short == pytest.approx(0.5, abs=1e-3)
    assert steps.long == pytest.approx(1.5, abs=1e-3)
    assert steps.width == pytest.approx(1.5, abs=0.02)
    assert steps.mean_s == pytest.approx(2e-9, rel=1e-3)


def test_steps_in_either_order_give_the_same_figures():
    first = measure_steps(300e-9 + np.cumsum(np.tile([0.6, 1.4], 50)) * 2e-9, "short first")
    second = measure_steps(300e-9 + np.cumsum(np.tile([1.4, 0.6], 50)) * 2e-9, "long first")
    assert first.long == pytest.approx(second.long, abs=1e-3)
    assert first.width == pytest.approx(second.width, abs=0.02)


def test_too_few_events_fail():
    with pytest.raises(StepsError, match="events after"):
        measure_steps(300e-9 + np.arange(20) * 2e-9, "short")


def test_events_before_settling_are_left_out():
    early = np.cumsum(np.tile([0.2, 1.8], 20)) * 2e-9
    late = 300e-9 + np.arange(100) * 2e-9
    assert measure_steps(np.concatenate([early, late]), "settling").width == pytest.approx(1.0)


def test_symmetric_ring_has_even_events():
    time, taps = ring(1e-9, 1e-9, 2e-9, 2e-9)
    steps = measure_steps(ring_events(time, taps), "symmetric")
    assert steps.width == pytest.approx(1.0, abs=0.02)


def test_slow_falls_bunch_the_events_round_the_rising_edges():
    time, taps = ring(0.5e-9, 1.5e-9, 1e-9, 3e-9)
    steps = measure_steps(ring_events(time, taps), "slow falls")
    assert steps.long > 1.2
    assert steps.short < 0.8
    assert steps.width > 1.2


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_level_crossings_one_way():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert level_crossings(time, voltage, 0.5, True) == pytest.approx([0.5])
    assert level_crossings(time, voltage, 0.5, False) == pytest.approx([2.5])


def test_equal_ramps_give_a_ratio_of_one():
    time, taps = ring(1e-9, 1e-9, 2e-9, 2e-9)
    assert edge_ratio(time, taps, SUPPLY, "even") == pytest.approx(1.0, abs=0.01)


# A linear ramp spends 60 % of its length between 20 and 80 %, so the ratio
# of the times is that of the ramps.
def test_slow_falls_give_their_ramp_ratio():
    time, taps = ring(0.5e-9, 1.5e-9, 1e-9, 3e-9)
    assert edge_ratio(time, taps, SUPPLY, "slow falls") == pytest.approx(1 / 3, abs=0.01)


def test_taps_that_never_swing_fail():
    time = np.arange(0.0, 400e-9, 1e-10)
    with pytest.raises(StepsError, match="edges after"):
        edge_ratio(time, [np.full_like(time, 0.9)] * STAGES, SUPPLY, "stuck")


# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

def even(per_clock):
    return Steps(short=1.0, long=1.0, width=1.0, mean_s=TCLK_S / per_clock, pattern=(0.0,) * EVENTS)


def test_even_counts_straddle_the_advance():
    assert clock_counts(even(10.5)) == (10, 11)
    assert clock_counts(even(20.25)) == (20, 21)


def test_reach_known_answer():
    assert reach_codes(even(10.5), even(20.25)) == pytest.approx(1.25, abs=1e-9)


# 10.1 and 20.3: 21 - 10 - 10.2 = 0.8 above the mean, 10.2 - (20 - 11) = 1.2 below
@pytest.mark.parametrize("ring_a, ring_b", [(10.1, 20.3), (20.3, 10.1)])
def test_reach_takes_the_worst_side(ring_a, ring_b):
    assert reach_codes(even(ring_a), even(ring_b)) == pytest.approx(1.2, abs=1e-9)


# The pattern stands in for the event list, so both must give the same counts.
def test_counts_match_a_window_slid_along_the_events():
    per_clock = 23.3
    step_s = TCLK_S / per_clock
    events = 300e-9 + np.cumsum(np.tile([0.55, 1.45], 200)) * step_s
    steps = measure_steps(events, "uneven")

    starts = np.linspace(events[0], events[-1] - 2 * TCLK_S, 20011)
    counts = np.searchsorted(events, starts + TCLK_S) - np.searchsorted(events, starts)
    assert clock_counts(steps) == (counts.min(), counts.max())
    assert reach_codes(steps, even(30.0)) > reach_codes(even(per_clock), even(30.0))


@pytest.mark.parametrize("pattern, mean_s, message", [
    ((0.0,) * (EVENTS - 1), 1e-9, "finite offsets"),
    ((), 1e-9, "finite offsets"),
    ((float("nan"),) * EVENTS, 1e-9, "finite offsets"),
    ((0.0,) * EVENTS, 0.0, "mean step"),
    ((0.0,) * EVENTS, float("nan"), "mean step"),
    ((0.0,) * (EVENTS - 1) + (9.0,), 1e-9, "spreads over"),
])
def test_garbled_pattern_fails(pattern, mean_s, message):
    ring = Steps(short=1.0, long=1.0, width=1.0, mean_s=mean_s, pattern=pattern)
    with pytest.raises(StepsError, match=message):
        reach_codes(ring, even(20.25))


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_read_taps_takes_both_rings(tmp_path):
    time, even = ring(1e-9, 1e-9, 2e-9, 2e-9)
    _, uneven = ring(0.5e-9, 1.5e-9, 1e-9, 3e-9)
    columns = [column for wave in even + uneven for column in (time, wave)]
    np.savetxt(tmp_path / "taps.txt", np.column_stack(columns))
    ring_a, ring_b = read_taps(tmp_path / "taps.txt")
    assert ring_a.width == pytest.approx(1.0, abs=0.02)
    assert ring_b.width > 1.2
    ratio_a, ratio_b = read_edge_ratios(tmp_path / "taps.txt", SUPPLY)
    assert ratio_a == pytest.approx(1.0, abs=0.01)
    assert ratio_b == pytest.approx(1 / 3, abs=0.01)


def test_read_taps_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / "taps.txt", np.zeros((200, 4)))
    with pytest.raises(StepsError, match="28 columns"):
        read_taps(tmp_path / "taps.txt")


def test_read_taps_missing_file_fails(tmp_path):
    with pytest.raises(StepsError, match="taps.txt"):
        read_taps(tmp_path / "taps.txt")
