# ----------------------------------------------------------------------------
# test_supply_ends.py -- span at both supply ends
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from islark.characterise import CharacteriseError
from islark.supply_ends import check_supply, gain_change_pct, level_folder, level_pairs


def test_gain_change_known_answer():
    assert gain_change_pct(100.0, 110.0) == pytest.approx(10.0)
    assert gain_change_pct(100.0, 95.0) == pytest.approx(-5.0)


@pytest.mark.parametrize("low, high", [(0.0, 10.0), (10.0, -1.0)])
def test_a_span_that_is_not_positive_fails(low, high):
    with pytest.raises(CharacteriseError, match="not positive"):
        gain_change_pct(low, high)


def test_each_level_sets_its_own_supply_and_input():
    pairs = dict(level_pairs(1.62, -0.25, 700e-9))
    assert pairs == {"vdiff": "-0.25", "tight": "0", "tstop": "700n", "vdd": "1.62"}


def test_folders_are_named_apart():
    names = {level_folder(Path("out"), supply, level).name for supply in (1.62, 1.98) for level in (-0.25, 0.25)}
    assert names == {"vdd1_62_m250", "vdd1_62_p250", "vdd1_98_m250", "vdd1_98_p250"}


# Square taps between 0 V and a given high level, in the deck's four columns.
def write_taps(path, high):
    time = np.linspace(0, 200e-9, 2001)
    wave = high * (np.sin(2 * np.pi * time / 10e-9) > 0)
    np.savetxt(path, np.column_stack([time, wave, time, wave]))
    return path


def test_taps_at_the_level_supply_pass(tmp_path):
    assert check_supply(write_taps(tmp_path / "taps.txt", 1.98 * 1.03), 1.98)


def test_taps_at_the_header_supply_fail(tmp_path):
    path = write_taps(tmp_path / "taps.txt", 1.8)
    with pytest.raises(CharacteriseError, match="top out near 1.800 V"):
        check_supply(path, 1.62)
    with pytest.raises(CharacteriseError, match="top out"):
        check_supply(path, 1.98)


def test_a_short_tap_file_fails(tmp_path):
    np.savetxt(tmp_path / "taps.txt", np.zeros((10, 4)))
    with pytest.raises(CharacteriseError, match="four columns"):
        check_supply(tmp_path / "taps.txt", 1.8)
