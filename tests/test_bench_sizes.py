# ----------------------------------------------------------------------------
# test_bench_sizes.py -- bench copies of cell devices against the cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^(X\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+w=(\S+)\s+l=(\S+)", re.MULTILINE)

# The ring-lock bench loads each tap with the input side of two SAFFs rather
# than whole SAFFs, so its devices must stay those of the saff cell.
COPIES = [
    ("XMin1", "Xinput_p"), ("XMin2", "Xinput_n"),
    ("XMsw1", "Xswitch_p"), ("XMsw2", "Xswitch_n"),
    ("XMdis1", "Xdischarge_p"), ("XMdis2", "Xdischarge_n"),
]


def devices(path):
    found = {name: (model, float(width), float(length))
             for name, model, width, length in DEVICE.findall(path.read_text())}
    if not found:
        raise AssertionError(f"{path} holds no device lines")
    return found


def test_device_pattern_reads_a_known_line(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("XMa d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n")
    assert devices(deck) == {"XMa": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)}


def test_device_pattern_rejects_an_empty_file(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing here\n")
    with pytest.raises(AssertionError, match="no device lines"):
        devices(deck)


@pytest.mark.parametrize("copy, original", COPIES)
def test_ring_lock_tap_load_follows_saff(copy, original):
    bench = devices(ROOT / "benches" / "ring_lock.sp")
    cell = devices(ROOT / "cells" / "saff.spice")
    assert copy in bench, f"{copy} is missing from the ring-lock bench"
    assert original in cell, f"{original} is missing from the saff cell"
    assert bench[copy] == cell[original]
