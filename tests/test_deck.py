# ----------------------------------------------------------------------------
# test_deck.py -- a plain deck composed for one job of the gate
# ----------------------------------------------------------------------------

import pytest

from islark.deck import compose, drop_subcircuits, expand
from islark.levels import LevelError


def test_includes_are_pasted_in_place(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".include inner.spice\nXtop a b inner\n")
    (tmp_path / "cells" / "inner.spice").write_text(".subckt inner a b\nR1 a b 1k\n.ends inner\n")
    (tmp_path / "deck.sp").write_text("Title\nV1 a 0 1\n.include cells/top.spice\nC1 b 0 1p\n.end\n")
    assert expand(tmp_path / "deck.sp") == ["Title", "V1 a 0 1", ".subckt inner a b", "R1 a b 1k",
                                            ".ends inner", "Xtop a b inner", "C1 b 0 1p", ".end"]


def test_a_deck_that_includes_itself_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include deck.sp\n")
    with pytest.raises(LevelError, match="includes itself"):
        expand(tmp_path / "deck.sp")


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include nowhere.spice\n")
    with pytest.raises(OSError):
        expand(tmp_path / "deck.sp")


def test_netlist_subcircuits_replace_the_deck_copies():
    lines = [".subckt core a b", "R1 a b 1k", ".ends core", ".SUBCKT bias x", "R2 x 0 1k", ".ends", "Xc a b core"]
    assert drop_subcircuits(lines, {"core"}) == [".SUBCKT bias x", "R2 x 0 1k", ".ends", "Xc a b core"]
    assert drop_subcircuits(lines, {"core", "bias"}) == ["Xc a b core"]


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(LevelError, match="no .ends"):
        drop_subcircuits([".subckt core a b", "R1 a b 1k"], {"core"})


def test_composed_deck_keeps_its_order_after_header_and_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(".subckt core a b\nR9 a b 9k\n.ends core\n")
    (tmp_path / "core.spice").write_text(".subckt core a b\nR1 a b 1k\n.ends core\n")
    (tmp_path / "deck.sp").write_text("Title\n.include core.spice\nXc a b core\nV1 a 0 $ROOT\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    compose(tmp_path / "deck.sp", tmp_path / "run")
    lines = (tmp_path / "run" / "level.sp").read_text().splitlines()
    assert lines[:3] == ["Title", f".include {header}", f".include {netlist}"]
    assert lines[3:5] == ["Xc a b core", lines[4]]
    assert "$ROOT" not in lines[4]
    assert not any(line.startswith("R1") for line in lines)
