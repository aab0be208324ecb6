# -----------------------------------------------------------------------------
# test_reference.py -- expected datapath words from sampled phases
# -----------------------------------------------------------------------------

import pytest

from islark.reference import DumpError, compare, expected_words, read_dump

GAIN = 32 ** 3


def dump_text(step_a, step_b, edges=140, outputs=None, start_a=3.3, start_b=3.8):
    """Two idle edges, then both rings from en at fixed steps per clock."""
    lines = ["crossing 0.500000"]
    for index in range(edges):
        running = index >= 2
        phase_a = start_a + step_a * (index - 2) if running else 0.0
        phase_b = start_b + step_b * (index - 2) if running else 0.0
        valid, code, dout_valid, dout = (outputs or {}).get(index, (0, 0, 0, 0))
        lines.append(f"edge {index} rst_n 1 en {int(running)} xa {phase_a:.9f} xb {phase_b:.9f} "
                     f"valid {valid} code {code} dvalid {dout_valid} dout {dout}")
    lines += ["garbled 3", "done"]
    return "\n".join(lines) + "\n"


# Codes from edge 4 on, the first sinc3 word one edge after the 96th code.
def right_outputs(code, edges=140):
    outputs = {index: (1, code, 0, 0) for index in range(4, edges)}
    for last in (4 + 95, 4 + 127):
        valid, value, _, _ = outputs.get(last + 1, (0, 0, 0, 0))
        outputs[last + 1] = (valid, value, 1, code * GAIN)
    return outputs


def test_known_answer():
    words = expected_words(read_dump(dump_text(20, 25)))
    assert [word["valid"] for word in words[:5]] == [0, 0, 0, 0, 1]
    assert {word["code"] for word in words[4:]} == {5}
    flagged = [index for index, word in enumerate(words) if word["dout_valid"]]
    assert flagged == [100, 132]
    assert words[100]["dout"] == 5 * GAIN


def test_matching_outputs_pass():
    compared, failures, notes = compare(read_dump(dump_text(20, 25, outputs=right_outputs(5))))
    assert (compared, failures, notes) == (136 + 2, 0, [])


def test_swapped_sides_fail_every_word():
    text = dump_text(25, 20, start_a=3.8, start_b=3.3, outputs=right_outputs(5))
    assert expected_words(read_dump(text))[10]["code"] == -5
    compared, failures, notes = compare(read_dump(text))
    assert failures == compared == 138
    assert notes[0] == "edge 4: code 5, expected -5"


def test_late_valid_flag_fails():
    outputs = right_outputs(5)
    outputs[4] = (0, 0, 0, 0)
    _, failures, notes = compare(read_dump(dump_text(20, 25, outputs=outputs)))
    assert failures == 1
    assert notes[0] == "edge 4: code_valid 0, expected 1"


# 450 per clock wraps the 896 total phase every other clock.
def test_step_across_the_wrap():
    words = expected_words(read_dump(dump_text(450.0, 20.0)))
    assert {word["code"] for word in words[4:]} == {-430}


def test_clamp_at_ten_bits():
    words = expected_words(read_dump(dump_text(20.0, 600.0)))
    assert {word["code"] for word in words[4:]} == {511}


def test_truncated_dump_fails():
    text = dump_text(20, 25, outputs=right_outputs(5))
    with pytest.raises(DumpError, match="did not finish"):
        read_dump("\n".join(text.splitlines()[:70]))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("code 5 dvalid", "code x dvalid", 1), "unreadable edge record"),
    (lambda text: text.replace("edge 7 ", "edge 8 ", 1), "out of order"),
    (lambda text: text.replace("crossing 0.500000\n", ""), "no crossing"),
])
def test_garbled_dump_fails(edit, message):
    with pytest.raises(DumpError, match=message):
        read_dump(edit(dump_text(20, 25, outputs=right_outputs(5))))


def test_phase_on_a_threshold_is_refused():
    with pytest.raises(DumpError, match="threshold"):
        expected_words(read_dump(dump_text(20.0, 25.0, start_b=4.0)))
