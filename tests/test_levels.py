# ----------------------------------------------------------------------------
# test_levels.py -- level settings and joined code records
# ----------------------------------------------------------------------------

import pytest

from islark.codes import HEADER, RecordError, measure_span, read_record
from islark.levels import LevelError, environment, join_records, level_vdiff, parse_level


def write_record(folder, rows):
    folder.mkdir()
    lines = list(HEADER) + [f"{clock} {time} {vdiff} 1 {code}" for clock, time, vdiff, code in rows]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    return folder


# Two levels of three clocks, written with the same clock numbers as the
# level decks write them.
@pytest.fixture
def levels(tmp_path):
    plus = write_record(tmp_path / "plus", [(4, 1.9e-6, 0.25, 65), (5, 2.3e-6, 0.25, 64), (6, 2.7e-6, 0.25, 66)])
    minus = write_record(tmp_path / "minus", [(4, 1.9e-6, -0.25, -64), (5, 2.3e-6, -0.25, -63), (6, 2.7e-6, -0.25, -65)])
    return tmp_path, plus, minus


def test_joined_record_reads_as_one_run(levels):
    root, plus, minus = levels
    join_records([plus, minus], root / "codes.txt")
    record = read_record(root / "codes.txt")
    assert list(record.clock) == [4, 5, 6, 11, 12, 13]
    assert all(later > earlier for earlier, later in zip(record.time, record.time[1:]))
    assert list(record.code) == [65, 64, 66, -64, -63, -65]


def test_joined_span_has_known_answer(levels):
    root, plus, minus = levels
    join_records([plus, minus], root / "codes.txt")
    span = measure_span(read_record(root / "codes.txt"), clocks=3)
    assert span.span_codes == pytest.approx(65 - (-64))
    assert span.max_dev_codes == pytest.approx(1.0)


def test_joined_order_keeps_the_sign(levels):
    root, plus, minus = levels
    join_records([minus, plus], root / "codes.txt")
    span = measure_span(read_record(root / "codes.txt"), clocks=3)
    assert span.span_codes == pytest.approx(129.0)


def test_missing_level_record_fails(levels):
    root, plus, _ = levels
    empty = root / "empty"
    empty.mkdir()
    with pytest.raises(RecordError):
        join_records([plus, empty], root / "codes.txt")


def test_level_settings():
    assert parse_level("low:v0=-0.27,v1=0.02") == ("low", [("v0", "-0.27"), ("v1", "0.02")])
    for text in ("plus", "plus:", ":vdiff=0.25", "plus:vdiff", "plus:=0.25"):
        with pytest.raises(LevelError):
            parse_level(text)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LevelError):
        environment("SIGNOFF_DIR")


def test_lone_level_gives_its_input():
    assert level_vdiff([parse_level("plus:vdiff=0.25")]) == pytest.approx(0.25)
    assert level_vdiff([parse_level("minus:vdiff=-0.25,ten=300n")]) == pytest.approx(-0.25)


@pytest.mark.parametrize("texts", [
    ["plus:vdiff=0.25", "minus:vdiff=-0.25"],
    ["plus:ten=300n"],
    ["plus:vdiff=high"],
])
def test_lone_level_settings_that_fail(texts):
    with pytest.raises(LevelError):
        level_vdiff([parse_level(text) for text in texts])
