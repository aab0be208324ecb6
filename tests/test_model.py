# -----------------------------------------------------------------------------
# test_model.py -- real-number model with the datapath in Icarus
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from islark.model import ModelError, run_model
from islark.params import format_params

CLOCKS = 2048


def synthetic(**changes):
    params = {
        "corner": "synthetic", "fit_order": 1, "fclk_hz": 2.56e6, "vcm_v": 0.3,
        "gm_white_a": 0.0, "gm_flicker_a": 0.0, "gm_white_b": 0.0, "gm_flicker_b": 0.0,
        "ring_white": 0.0, "ring_flicker": 0.0,
        "fit_a_0": 230.0, "fit_a_1": -200.0, "fit_b_0": 230.0, "fit_b_1": -200.0,
    }
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def write(folder, name, params):
    path = folder / f"{name}.txt"
    path.write_text(format_params(params, "synthetic parameters written by a test"))
    return path


# At +100 mV, ring A runs at 230 - 200 x 0.05 = 220 and ring B at 240.
def test_linear_fit_gives_count_difference(folder):
    path = write(folder, "linear", synthetic())
    codes = run_model(path, folder, clocks=CLOCKS, seed=1, vdiff=0.1)
    assert len(codes) == CLOCKS
    assert abs(codes.mean() - 20.0) <= 1.0 / CLOCKS


def test_swapped_input_flips_sign(folder):
    path = write(folder, "linear", synthetic())
    codes = run_model(path, folder, clocks=CLOCKS, seed=1, vdiff=-0.1)
    assert abs(codes.mean() + 20.0) <= 1.0 / CLOCKS


def test_sides_follow_their_own_fit(folder):
    path = write(folder, "unequal", synthetic(fit_a_0=200.0, fit_b_0=260.0, fit_b_1=-100.0))
    codes = run_model(path, folder, clocks=CLOCKS, seed=1, vdiff=0.2)
    assert abs(codes.mean() - ((260.0 + 10.0) - (200.0 - 20.0))) <= 1.0 / CLOCKS


# Each side's count moves by 200 x sigma_u a clock, with sigma_u^2 = S fclk / 2,
# and first-differenced quantization adds 1/6 code^2.
def test_white_gm_noise_has_its_density(folder):
    sigma_u = 5.0 / 200.0
    density = 2.0 * sigma_u ** 2 / 2.56e6
    path = write(folder, "white", synthetic(gm_white_a=density, gm_white_b=density))
    codes = run_model(path, folder, clocks=4 * CLOCKS, seed=3, vdiff=0.0)
    expected = 2.0 * 5.0 ** 2 + 1.0 / 6.0
    assert codes.var() == pytest.approx(expected, rel=0.1)


def test_seed_repeats_and_changes(folder):
    path = write(folder, "noisy", synthetic(gm_white_a=1e-15, gm_flicker_a=1e-11, ring_flicker=1e-8))
    first = run_model(path, folder, clocks=CLOCKS // 4, seed=5, vdiff=0.05)
    again = run_model(path, folder, clocks=CLOCKS // 4, seed=5, vdiff=0.05)
    other = run_model(path, folder, clocks=CLOCKS // 4, seed=6, vdiff=0.05)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Code n carries the input of the sampling edge that opens it, 40 codes per
# 0.2 V of amplitude here.
def test_sine_starts_at_phase_zero(folder):
    path = write(folder, "linear", synthetic())
    frequency = 2.56e6 / 256
    codes = run_model(path, folder, clocks=512, seed=1, amplitude=0.2, frequency=frequency)
    ideal = 40.0 * np.sin(2 * np.pi * frequency * np.arange(512) / 2.56e6)
    assert np.allclose(codes.reshape(-1, 32).mean(axis=1), ideal.reshape(-1, 32).mean(axis=1), atol=0.2)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ring_white", "# ring_white"), "missing ring_white"),
    (lambda text: text + "fit_a_2  1\n", "unknown fit_a_2"),
    (lambda text: text.replace("vcm_v", "vcm_v  0.3 V\n#"), "expected 'name value'"),
])
def test_bad_parameter_file_stops_the_run(folder, edit, message):
    path = write(folder, "bad", synthetic())
    path.write_text(edit(path.read_text()))
    with pytest.raises(ModelError, match=message):
        run_model(path, folder, clocks=16, seed=1, vdiff=0.0)


def test_missing_file_fails(folder):
    with pytest.raises(ModelError, match="no such parameter file"):
        run_model(folder / "absent.txt", folder, clocks=16, seed=1, vdiff=0.0)
