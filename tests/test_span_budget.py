# ----------------------------------------------------------------------------
# test_span_budget.py -- span equation against the span bench at tt
# ----------------------------------------------------------------------------

import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from islark.budget import DesignPoint, parse_operating_point, span_codes
from islark.gate import SHORT, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "design_point.sp"
RECORDED = ROOT / "tests" / "cases" / "dc_bench_tt.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# The equation takes the ring frequency as proportional to its current and
# leaves out the PMOS starving side, so it is held to 15 % of the bench.
TOLERANCE = 0.15


def recorded_span():
    figures = dict(FIGURE.findall(RECORDED.read_text()))
    if "span_codes" not in figures:
        raise AssertionError(f"{RECORDED} has no 'span_codes = ...' line")
    return float(figures["span_codes"])


@pytest.fixture(scope="module")
def design_point(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (library, cells):
        if not path.is_file():
            pytest.fail(f"{path} is missing")

    folder = tmp_path_factory.mktemp("design_point")
    deck = (DECK.read_text().replace("PDK_LIB", str(library))
            .replace("PDK_CELLS", str(cells)).replace("ROOT", str(ROOT)))
    (folder / "design_point.sp").write_text(deck)
    # one short job of the gate, since the tests run beside the sign-off
    status, _ = simulate(["ngspice", "-b", "design_point.sp"], folder, folder / "run.log", SHORT, 80)
    output = (folder / "run.log").read_text()
    if status != 0 or "rror" in output:
        pytest.fail(f"ngspice failed on the design point:\n{output[-2000:]}")
    figures = dict(FIGURE.findall(output))
    share = float(figures.pop("centre_share"))
    text = "\n".join(f"{name} = {figures[name]}" for name in ("v_r", "current", "gm", "centre_count"))
    return replace(DesignPoint(centre_share=share), **parse_operating_point(text, "design point"))


def test_design_point_is_plausible(design_point):
    assert 0.3 < design_point.v_r < 1.2
    assert 5e-6 < design_point.current < 30e-6
    assert 0.02 < design_point.centre_share < 0.3
    assert 100 < design_point.centre_count < 400


# A listed miss (signoff/pending): on the revised core the equation gives
# 130.3 codes at tt against the dc bench's 110.25, 18 % over.
@pytest.mark.xfail(strict=True, reason="span equation 18 % over the revised core's span, listed in signoff/pending")
def test_span_equation_matches_span_bench(design_point):
    budget = span_codes(design_point)
    bench = recorded_span()
    assert abs(budget - bench) <= TOLERANCE * bench, (
        f"span equation gives {budget:.1f} codes, the span bench {bench:.1f}")
