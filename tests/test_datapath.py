# -----------------------------------------------------------------------------
# test_datapath.py -- datapath RTL against ideal ring phases
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from islark.reference import runs_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / "islark_dp.sv", ROOT / "rtl" / "islark_sinc3.sv"]
BENCH = CASES / "islark_dp_tb.sv"
SMOKE_DECK = CASES / "dp_cosim_smoke.sp"

CODE_MAX = 511
CODE_MIN = -512
CLOCKS = 40

EDGE_LINE = re.compile(
    r"edge (\d+) rst_n ([01]) en ([01]) valid ([01]) code (-?\d+) xa (\S+) xb (\S+)"
)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def case(name, rate_a, rate_b, first_state=0, second_state=7, **settings):
    settings.update(rate_a=rate_a, rate_b=rate_b, first_state=first_state,
                    second_state=second_state)
    return pytest.param(settings, id=name)


# Ring A steps through every residue of its count modulo 14 (31 and 14 share no factor)
# while en meets it in every ring state.
RESIDUES = [
    case(f"residue_{(20 + 31 * index) % 14}", 20 + 31 * index, 449.63 - 31 * index,
         first_state=index, second_state=(index + 7) % 14)
    for index in range(14)
]

COUNTS = [
    case("count_20_137", 20, 137),
    case("count_137_190", 137.4, 190),
    case("count_190_305", 190, 305.2),
    case("count_305_450", 305, 450, first_state=3, second_state=12),
    case("count_450_20", 450, 20, first_state=11, second_state=2),
    case("count_equal", 190.25, 190.25, first_state=5, second_state=9),
    case("count_fraction", 190.37, 189.91, first_state=13, second_state=6),
]

# The fastest ring with every en state, SAFF skew and crossing offsets.
FAST = [
    case(f"fast_state_{state}", 450, 443.3, first_state=state, second_state=state + 7,
         saff_skew=skew, crossing=crossing, tap_delay=tap_delay)
    for state, skew, crossing, tap_delay in [
        (0, 0.0, 0.5, 0.15),
        (1, 1.0, 0.5, 0.15),
        (2, -1.0, 0.5, 0.15),
        (3, 0.5, 0.3, 0.3),
        (4, -0.5, 0.7, 0.3),
        (5, 0.0, 0.7, 0.05),
        (6, 0.0, 0.3, 0.4),
    ]
]

# SAFF clock against datapath clock near the 2 ns the architecture allows.
SKEW = [
    case("skew_late", 450, 440.1, first_state=10, second_state=3, saff_skew=1.9),
    case("skew_early", 440.1, 450, first_state=12, second_state=5, saff_skew=-1.9),
]

OVERLOAD = [
    case("overload_a_stopped", 0.4, 450, first_state=0, second_state=0, tie=0),
    case("overload_b_stopped", 449.3, 0.7, first_state=9, second_state=4, tie=0),
    case("overload_both_ends", 20, 449.9, first_state=1, second_state=8),
]

SATURATION = [
    case("saturation_high", 20, 620, first_state=2, second_state=9),
    case("saturation_low", 620, 20, first_state=6, second_state=13),
]


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    need("iverilog")
    need("vvp")
    image = tmp_path_factory.mktemp("datapath") / "islark_dp_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def simulate(image, settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    run = subprocess.run(["vvp", "-n", str(image), f"+clocks={CLOCKS}", *arguments],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    records, corrupted = [], None
    for line in run.stdout.splitlines():
        if line.startswith("edge "):
            match = EDGE_LINE.fullmatch(line.strip())
            assert match, f"unreadable record (unknown bits?): {line}"
            index, rst_n, en, valid, code, phase_a, phase_b = match.groups()
            assert int(index) == len(records)
            records.append(dict(rst_n=int(rst_n), en=int(en), valid=int(valid), code=int(code),
                                phase_a=float(phase_a), phase_b=float(phase_b)))
        elif line.startswith("corrupted "):
            corrupted = int(line.split()[1])
    assert corrupted is not None, "testbench did not finish:\n" + run.stdout[-2000:]
    assert len(records) > 2 * CLOCKS
    return records, corrupted


# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

def expected_valid(records, edge):
    """A code spans the two samples before its edge, and both must follow en."""
    if edge < 2:
        return False
    window = records[edge - 2:edge + 1]
    return records[edge]["rst_n"] == 1 and all(record["en"] for record in window)


def true_difference(records, first, last):
    """Transitions of ring B minus ring A between the samples of two edges."""
    ring_b = records[last]["phase_b"] - records[first]["phase_b"]
    ring_a = records[last]["phase_a"] - records[first]["phase_a"]
    return ring_b - ring_a


def check(records):
    for edge, record in enumerate(records):
        assert record["valid"] == int(expected_valid(records, edge)), f"code_valid at edge {edge}"

    runs = runs_of([record["valid"] for record in records])
    assert len(runs) == 2
    for run in runs:
        assert len(run) == CLOCKS - 2

        # Each code
        for edge in run:
            code = records[edge]["code"]
            target = true_difference(records, edge - 2, edge - 1)
            limited = min(max(target, CODE_MIN), CODE_MAX)
            assert CODE_MIN <= code <= CODE_MAX
            assert abs(code - limited) < 2, f"edge {edge}: code {code}, true {target:.3f}"

        # Shaped sum
        total = sum(records[edge]["code"] for edge in run)
        target = true_difference(records, run[0] - 2, run[-1] - 1)
        rates = [true_difference(records, edge - 2, edge - 1) for edge in run]
        if all(CODE_MIN <= rate <= CODE_MAX for rate in rates):
            assert abs(total - target) <= 2, f"sum {total}, true {target:.3f}"
        else:
            assert all(records[edge]["code"] in (CODE_MIN, CODE_MAX) for edge in run)


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("settings", RESIDUES + COUNTS + FAST + SKEW + OVERLOAD + SATURATION)
def test_codes_follow_ring_phase(bench, settings):
    records, corrupted = simulate(bench, settings)
    check(records)

    # About half of the samples of each counter are garbled, so the check is live.
    assert corrupted > 0


def test_bubbles_map_to_nearest_state(bench):
    run = subprocess.run(["vvp", "-n", str(bench), "+decode_table=1"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    table = {int(word): int(fine) for word, fine in
             re.findall(r"^word (\d+) fine (\d+)$", run.stdout, re.M)}
    assert sorted(table) == list(range(128))

    # SAFF k reads tap k above tap k + 1. It rests high for even k and is
    # inverted for phases k + 1 to k + 7.
    rest = [1 - bit % 2 for bit in range(7)]
    states = [[rest[bit] ^ int(bit < phase <= bit + 7) for bit in range(7)] for phase in range(14)]
    for word, fine in table.items():
        bits = [(word >> bit) & 1 for bit in range(7)]
        distances = [sum(a != b for a, b in zip(bits, state)) for state in states]
        assert distances[fine] == min(distances), f"word {word:07b} decoded as {fine}"


def test_residues_cover_every_count_modulo_14():
    residues = {int(param.values[0]["rate_a"]) % 14 for param in RESIDUES}
    assert residues == set(range(14))
    states = {param.values[0]["first_state"] for param in RESIDUES}
    assert states == set(range(14))


def deck_parameter(deck, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.M)
    assert match, f"{name} is not a plain parameter of the smoke deck"
    scales = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = match[1]
    return float(text[:-1]) * scales[text[-1]] if text[-1] in scales else float(text)


def test_cosim_library_in_ngspice():
    need("make")
    need("ngspice")
    run = subprocess.run(["make", "--no-print-directory", "-f", "mk/cosim.mk", "cosim-smoke"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout[-4000:] + run.stderr[-4000:]

    deck = SMOKE_DECK.read_text()
    rate_a = deck_parameter(deck, "rate_a")
    rate_b = deck_parameter(deck, "rate_b")
    enable_time = deck_parameter(deck, "t_en")
    period = 1 / 2.56e6

    clocks = [(int(clock), round(float(code)), float(valid) > 0.9) for clock, code, valid in
              re.findall(r"^clock (\d+) code (\S+) valid (\S+)$", run.stdout, re.M)]
    assert len(clocks) == 45

    # The deck's rising clk edges cross mid-supply at (k + 0.5) periods plus half an edge.
    first_edge = next(index for index in range(45) if (index + 0.5) * period + 0.5e-9 > enable_time)
    for clock, _, valid in clocks:
        assert valid == (clock >= first_edge + 2), f"code_valid at clock {clock}"

    codes = [code for _, code, valid in clocks if valid]
    difference = rate_b - rate_a
    assert all(abs(code - difference) < 2 for code in codes)
    assert abs(sum(codes) - difference * len(codes)) <= 2
