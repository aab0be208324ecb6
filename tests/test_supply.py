# ----------------------------------------------------------------------------
# test_supply.py -- supply bench levels, codes and figures by hand
# ----------------------------------------------------------------------------

import pytest

from islark.supply import (LEVELS, MODES, SupplyError, figures, level_pairs, parse_levels, read_code,
                           signoff_levels)


def test_levels_at_each_corner_supply():
    assert signoff_levels(1.8) == (0, 1, 2, 3, 4, 5, 7)
    assert signoff_levels(1.62) == (0, 1, 2, 3, 7)
    assert signoff_levels(1.98) == (0, 1, 2, 3, 5)
    assert MODES["offset"](1.8) == (4,)
    assert MODES["gain"](1.62) == (5, 6, 7, 8)


def test_level_pairs_take_the_corner_supply_where_a_level_has_none():
    assert dict(level_pairs(2, 1.8, set())) == {"level": "2", "supply": "1.8", "vd": "0.25", "loose": "0"}
    assert dict(level_pairs(5, 1.8, {5})) == {"level": "5", "supply": "1.62", "vd": "0.25", "loose": "1"}
    assert dict(level_pairs(0, 1.98, set()))["supply"] == "1.62"


# Codes chosen so that every figure comes out round.
def test_signoff_figures_at_tt_by_hand():
    codes = {0: -1.0, 1: 0.5, 2: 75.0, 3: -75.0, 4: 3.0, 5: 59.0, 7: 90.5}
    values = figures("signoff", codes, 1.8)
    assert values["span_codes"] == pytest.approx(150.0)
    assert values["shift_codes"] == pytest.approx(1.5)
    assert values["shift_pct"] == pytest.approx(1.0)
    assert values["offset_mv"] == pytest.approx(10.0)
    assert values["gain_low_codes"] == pytest.approx(60.0)
    assert values["gain_high_codes"] == pytest.approx(90.0)
    assert values["gain_change_pct"] == pytest.approx(50.0)


# At 1.62 V the corner's own levels serve the low end: the zero-input code is
# level 0's and +250 mV at the low end is level 2's.
def test_signoff_figures_at_the_low_supply_end():
    codes = {0: 2.0, 1: 4.0, 2: 52.0, 3: -48.0, 7: 84.0}
    values = figures("signoff", codes, 1.62)
    assert values["offset_mv"] == pytest.approx(500 * 2.0 / 100.0)
    assert values["gain_low_codes"] == pytest.approx(50.0)
    assert values["gain_high_codes"] == pytest.approx(80.0)
    assert values["shift_pct"] == pytest.approx(2.0)


def test_signoff_figures_at_the_high_supply_end():
    codes = {0: 2.0, 1: 4.0, 2: 84.0, 3: -76.0, 5: 52.0}
    values = figures("signoff", codes, 1.98)
    assert values["offset_mv"] == pytest.approx(500 * 4.0 / 160.0)
    assert values["gain_high_codes"] == pytest.approx(80.0)
    assert values["gain_low_codes"] == pytest.approx(50.0)


def test_gain_and_offset_figures():
    assert figures("offset", {4: -0.75}, 1.8) == {"offset_codes": -0.75}
    values = figures("gain", {5: 50.0, 6: -50.0, 7: 60.0, 8: -60.0}, 1.8)
    assert values["gain_change_pct"] == pytest.approx(20.0)


def test_code_line_is_read():
    output = "noise\nlevel 3 vdda 1.8 vdiff -0.25 f_a_mhz 30.1 f_b_mhz 25.2 code -74.125\nmore\n"
    assert read_code(output, 3) == pytest.approx(-74.125)


@pytest.mark.parametrize("output", [
    "level 3: fewer than 11 falls of a ring\n",
    "level 2 vdda 1.8 vdiff -0.25 f_a_mhz 30.1 f_b_mhz 25.2 code -74.125\n",
    "level 3 vdda 1.8 vdiff 0 f_a_mhz 1 f_b_mhz 1 code 0.1\nlevel 3 vdda 1.8 vdiff 0 f_a_mhz 1 f_b_mhz 1 code 0.2\n",
    "level 3 vdda 1.8 vdiff 0 f_a_mhz 1 f_b_mhz 1 code nan(x)\n",
    "level 3 vdda 1.8 vdiff 0 f_a_mhz 1 f_b_mhz 1 code inf\n",
])
def test_missing_or_doubled_code_fails(output):
    with pytest.raises(SupplyError):
        read_code(output, 3)


def test_loose_levels():
    assert parse_levels("") == set()
    assert parse_levels("2,3") == {2, 3}
    with pytest.raises(SupplyError, match="do not exist"):
        parse_levels("2,9")
    with pytest.raises(SupplyError, match="not a list"):
        parse_levels("two")
    assert set(LEVELS) == set(range(9))
