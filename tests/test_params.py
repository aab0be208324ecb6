# -----------------------------------------------------------------------------
# test_params.py -- model parameter files
# -----------------------------------------------------------------------------

import pytest

from islark.params import ParamsError, format_params, parse_params, transitions

GOOD = """# corner tt
corner        tt
fit_order     2
fclk_hz       2.56e6
vcm_v         0.3
fit_a_0       220
fit_a_1       -200
fit_a_2       10
fit_b_0       221
fit_b_1       -198
fit_b_2       12
gm_white_a    1e-14
gm_flicker_a  2e-12
gm_white_b    1.1e-14
gm_flicker_b  2.1e-12
ring_white    1e-12
ring_flicker  1e-10
"""


def test_known_file():
    params = parse_params(GOOD)
    assert params["corner"] == "tt"
    assert params["fit_order"] == 2
    assert transitions(params, "a", 0.4) == pytest.approx(220 - 20 + 0.1)
    assert transitions(params, "b", 0.2) == pytest.approx(221 + 19.8 + 0.12)


def test_round_trip():
    params = parse_params(GOOD)
    assert parse_params(format_params(params, "written by a test")) == params


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("fit_b_2       12\n", ""), "missing fit_b_2"),
    (GOOD + "fit_a_3 1\n", "unknown fit_a_3"),
    (GOOD.replace("ring_white    1e-12", "ring_white    loud"), "not a number"),
    (GOOD.replace("gm_white_b    1.1e-14", "gm_white_b    -1.1e-14"), "must not be negative"),
    (GOOD + "corner ss\n", "given twice"),
    (GOOD.replace("vcm_v         0.3", "vcm_v 0.3 V"), "expected 'name value'"),
    ("", "fit_order is missing"),
])
def test_garbled_file_fails(text, message):
    with pytest.raises(ParamsError, match=message):
        parse_params(text)
