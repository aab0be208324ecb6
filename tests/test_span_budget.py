# ----------------------------------------------------------------------------
# test_span_budget.py -- span equation against the span bench at tt
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from islark.budget import DesignPoint, parse_operating_point, span_codes
from islark.gate import SHORT, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "design_point.sp"
RING_DECK = ROOT / "tests" / "cases" / "centre_count.sp"
GDS = ROOT / "build" / "layout" / "vco_core.gds"
RECORDED = ROOT / "tests" / "cases" / "dc_bench_tt.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# The equation takes the ring frequency as proportional to its current and
# leaves out the PMOS starving side, so it is held to 15 % of the bench. Its
# centre count comes from the drawn core as extracted, like the bench's
# (span equation failure note).
TOLERANCE = 0.15


def recorded_span():
    figures = dict(FIGURE.findall(RECORDED.read_text()))
    if "span_codes" not in figures:
        raise AssertionError(f"{RECORDED} has no 'span_codes = ...' line")
    return float(figures["span_codes"])


def kit_files():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (library, cells):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    return library, cells


def run_deck(template, folder, replacements, cost_s):
    deck = template.read_text()
    for key, value in replacements.items():
        deck = deck.replace(key, str(value))
    (folder / template.name).write_text(deck)
    # one short job of the gate, since the tests run beside the sign-off
    status, _ = simulate(["ngspice", "-b", template.name], folder, folder / "run.log", SHORT, cost_s)
    output = (folder / "run.log").read_text()
    if status != 0 or "rror" in output:
        pytest.fail(f"ngspice failed on {template.name}:\n{output[-2000:]}")
    return dict(FIGURE.findall(output))


# The analog top with the drawn core as extracted, as the dc bench takes it:
# the extraction's netlist in place of the core's schematic.
def extracted_top(folder):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; make layout draws it")
    done = subprocess.run(["signoff", "extract", "signoff/vco_core.toml", "vco_core",
                           "--out", str(folder / "extract"), "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "vco_core.spice"
    if done.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    top = (ROOT / "cells" / "islark.spice").read_text()
    for cell in ("bias", "vco_core", "saff"):
        line = f".include {cell}.spice"
        if line not in top:
            pytest.fail(f"cells/islark.spice has no '{line}'")
        path = netlist if cell == "vco_core" else ROOT / "cells" / f"{cell}.spice"
        top = top.replace(line, f".include {path}")
    (folder / "islark.spice").write_text(top)
    return folder / "islark.spice"


@pytest.fixture(scope="module")
def design_point(tmp_path_factory):
    library, cells = kit_files()
    folder = tmp_path_factory.mktemp("design_point")
    figures = run_deck(DECK, folder, {"PDK_LIB": library, "PDK_CELLS": cells, "ROOT": ROOT}, 10)
    ring = tmp_path_factory.mktemp("centre_count")
    top = extracted_top(ring)
    figures.update(run_deck(RING_DECK, ring, {"PDK_LIB": library, "PDK_CELLS": cells,
                                              "ISLARK": top, "ROOT": ROOT}, 80))
    share = float(figures.pop("centre_share"))
    text = "\n".join(f"{name} = {figures[name]}" for name in ("v_r", "current", "gm", "centre_count"))
    return replace(DesignPoint(centre_share=share), **parse_operating_point(text, "design point"))


def test_design_point_is_plausible(design_point):
    assert 0.3 < design_point.v_r < 1.2
    assert 5e-6 < design_point.current < 30e-6
    assert 0.02 < design_point.centre_share < 0.3
    assert 100 < design_point.centre_count < 400


def test_span_equation_matches_span_bench(design_point):
    budget = span_codes(design_point)
    bench = recorded_span()
    assert abs(budget - bench) <= TOLERANCE * bench, (
        f"span equation gives {budget:.1f} codes, the span bench {bench:.1f}")
