# ----------------------------------------------------------------------------
# test_coupling.py -- tap coupling read from extracted netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from islark.coupling import NetlistError, main, parse_value, read_capacitors, tap_coupling

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def coupling(name):
    return tap_coupling(read_capacitors(CASES / name))


@pytest.mark.parametrize("text", ["0.0042f", "4.2e-18", "4.2a", "4.2aF", "0.0000042p"])
def test_units(text):
    assert parse_value(text) == pytest.approx(4.2e-18, rel=1e-12)


def test_known_answer():
    (worst, tap_a, tap_b), totals = coupling("coupling_known.spice")
    assert (tap_a, tap_b) == ("tapa2", "tapb5")
    assert worst == pytest.approx(12.6e-18, rel=1e-9)
    assert totals["tapa2"] == pytest.approx(2.5e-15 + 0.8e-15 + 12.6e-18, rel=1e-9)
    assert totals["tapb5"] == pytest.approx(3.1e-15 + 12.6e-18, rel=1e-9)
    assert totals["tapa4"] == 0.0


@pytest.mark.parametrize("name", ["coupling_first.spice", "coupling_last.spice"])
def test_worst_pair_in_either_order(name):
    (worst, tap_a, tap_b), _ = coupling(name)
    assert (tap_a, tap_b) == ("tapa4", "tapb6")
    assert worst == pytest.approx(9e-18, rel=1e-9)


def test_same_side_couplings_do_not_count():
    (worst, tap_a, tap_b), totals = coupling("coupling_same_side.spice")
    assert (tap_a, tap_b) == ("tapa3", "tapb3")
    assert worst == pytest.approx(1e-18, rel=1e-9)
    assert totals["tapa0"] == pytest.approx(1.9e-15, rel=1e-9)


def test_printed_figure(capsys):
    assert main([str(CASES / "coupling_known.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "coupling_ab_max_ff = 0.0126"
    assert lines[1] == "worst pair: tapa2 tapb5"
    assert "tapa2_ff = 3.3126" in lines


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "islark.coupling", str(tmp_path / "none.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such netlist" in run.stderr
    assert "coupling_ab_max_ff" not in run.stdout


def test_garbled_capacitor_fails():
    run = subprocess.run([sys.executable, "-m", "islark.coupling", str(CASES / "coupling_garbled.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "coupling_garbled.spice:4" in run.stderr
    assert "'2.e-1x8' is not a number" in run.stderr
    assert "coupling_ab_max_ff" not in run.stdout


def test_missing_tap_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt vco_core tapa0 tapb0\nCw0 tapa0 tapb0 1e-18\n.ends\n")
    with pytest.raises(NetlistError, match="taps missing"):
        read_capacitors(netlist)
