# ----------------------------------------------------------------------------
# reference.py -- expected datapath words from sampled ring phases
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

# The total phase wraps at 14 x 2^6 SAFF crossings, and the code is clamped
# to 10 bits. sinc3 decimates by 32 and flags an output once its window of
# 3 x 31 + 1 codes lies inside one run of valid codes.
MODULUS = 896
CODE_MIN = -512
CODE_MAX = 511
FACTOR = 32
ORDER = 3
WINDOW = ORDER * (FACTOR - 1) + 1

# A sampled phase this close to a SAFF threshold could fall either way in the
# printed digits, so it is refused rather than guessed.
AMBIGUOUS = 1e-6

EDGE_LINE = re.compile(
    r"edge (\d+) rst_n ([01]) en ([01]) xa (\S+) xb (\S+) valid ([01]) code (-?\d+) "
    r"dvalid ([01]) dout (-?\d+)"
)


class DumpError(ValueError):
    """A bench record that cannot be checked."""


@dataclass
class Dump:
    crossing: float
    edges: list
    garbled: int


def read_dump(text, source="dump"):
    crossing = garbled = None
    done = False
    edges = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("edge "):
            match = EDGE_LINE.fullmatch(line)
            if not match:
                raise DumpError(f"{source}:{number}: unreadable edge record (unknown bits?): {line}")
            fields = match.groups()
            if int(fields[0]) != len(edges):
                raise DumpError(f"{source}:{number}: edge {fields[0]} out of order")
            edges.append(dict(
                rst_n=int(fields[1]), en=int(fields[2]),
                phase_a=float(fields[3]), phase_b=float(fields[4]),
                valid=int(fields[5]), code=int(fields[6]),
                dout_valid=int(fields[7]), dout=int(fields[8]),
            ))
        elif line.startswith("crossing "):
            crossing = float(line.split()[1])
        elif line.startswith("garbled "):
            garbled = int(line.split()[1])
        elif line == "done":
            done = True
    if crossing is None:
        raise DumpError(f"{source}: no crossing line")
    if not done or garbled is None:
        raise DumpError(f"{source}: the bench did not finish")
    if not edges:
        raise DumpError(f"{source}: no edge records")
    return Dump(crossing, edges, garbled)


# SAFF crossings since en at sampled phase x: SAFF k flips at
# x = k + 0.5 + crossing + 7m.
def crossings_at(phase, crossing):
    position = phase - crossing + 0.5
    if position <= 0:
        return 0
    nearest = round(position)
    if nearest > 0 and abs(position - nearest) < AMBIGUOUS:
        raise DumpError(f"phase {phase} lies on a SAFF threshold")
    return math.floor(position)


def sinc3_kernel():
    kernel = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        kernel = np.convolve(kernel, np.ones(FACTOR, dtype=np.int64))
    return kernel


def runs_of(flags):
    runs, current = [], []
    for index, flag in enumerate(flags):
        if flag:
            current.append(index)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def expected_words(dump):
    """Per edge: valid, code, dout_valid and dout that the datapath must show."""
    edges = dump.edges
    total_a = [crossings_at(edge["phase_a"], dump.crossing) if edge["en"] else 0 for edge in edges]
    total_b = [crossings_at(edge["phase_b"], dump.crossing) if edge["en"] else 0 for edge in edges]
    active = [edge["en"] == 1 and edge["rst_n"] == 1 for edge in edges]

    expected = [dict(valid=0, code=None, dout_valid=0, dout=None) for _ in edges]

    # A code spans the samples of the two edges before it.
    for index in range(2, len(edges)):
        if not all(active[index - 2:index + 1]):
            continue
        step_a = (total_a[index - 1] - total_a[index - 2]) % MODULUS
        step_b = (total_b[index - 1] - total_b[index - 2]) % MODULUS
        expected[index]["valid"] = 1
        expected[index]["code"] = min(max(step_b - step_a, CODE_MIN), CODE_MAX)

    # Decimated words appear one edge after the last code of their window.
    kernel = sinc3_kernel()
    for run in runs_of([word["valid"] for word in expected]):
        codes = np.array([expected[index]["code"] for index in run], dtype=np.int64)
        filtered = np.convolve(codes, kernel)[:len(codes)]
        for last in range(FACTOR - 1, len(codes), FACTOR):
            if last + 1 < WINDOW or run[last] + 1 >= len(edges):
                continue
            expected[run[last] + 1]["dout_valid"] = 1
            expected[run[last] + 1]["dout"] = int(filtered[last])
    return expected


def compare(dump):
    """Words compared, words that differ, and a description of the first few."""
    compared = failures = 0
    notes = []
    for index, (seen, wanted) in enumerate(zip(dump.edges, expected_words(dump))):
        problems = []
        for flag, word, flag_name in (("valid", "code", "code_valid"), ("dout_valid", "dout", "dout_valid")):
            if seen[flag] != wanted[flag]:
                problems.append(f"{flag_name} {seen[flag]}, expected {wanted[flag]}")
            elif wanted[flag]:
                compared += 1
                if seen[word] != wanted[word]:
                    problems.append(f"{word} {seen[word]}, expected {wanted[word]}")
        failures += len(problems)
        if problems and len(notes) < 5:
            notes.append(f"edge {index}: " + ", ".join(problems))
    return compared, failures, notes
