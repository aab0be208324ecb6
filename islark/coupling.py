# ----------------------------------------------------------------------------
# coupling.py -- tap coupling in the extracted core
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

TAPS = {side: [f"tap{side}{index}" for index in range(7)] for side in "ab"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class NetlistError(RuntimeError):
    """A netlist that cannot be read."""


def parse_value(text):
    """A SPICE number such as 4.2e-18, 0.0042f or 4.2a, in farads."""
    found = NUMBER.match(text.lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_capacitors(path):
    """Every capacitor as (net, net, farads), and every net named in the file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    capacitors, nets = [], set()
    for number, line in logical_lines(path.read_text()):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if head.startswith("."):
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor without two nets and a value: {line}")
            try:
                value = parse_value(fields[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitor value {fields[3]!r} is not a number") from None
            capacitors.append((fields[1].lower(), fields[2].lower(), value))
        nets.update(field.lower() for field in fields[1:] if "=" not in field)
    if not capacitors:
        raise NetlistError(f"{path}: no capacitors")
    missing = [tap for side in "ab" for tap in TAPS[side] if tap not in nets]
    if missing:
        raise NetlistError(f"{path}: taps missing from the netlist: {' '.join(missing)}")
    return capacitors


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tap_coupling(capacitors):
    """The largest A-to-B tap pair as (farads, tap a, tap b), and each tap's total."""
    pairs = {(a, b): 0.0 for a in TAPS["a"] for b in TAPS["b"]}
    totals = {tap: 0.0 for side in "ab" for tap in TAPS[side]}
    for first, second, value in capacitors:
        for net in {first, second}:
            if net in totals:
                totals[net] += value
        if (first, second) in pairs:
            pairs[(first, second)] += value
        elif (second, first) in pairs:
            pairs[(second, first)] += value
    (tap_a, tap_b), worst = max(pairs.items(), key=lambda item: item[1])
    return (worst, tap_a, tap_b), totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m islark.coupling EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        capacitors = read_capacitors(argv[0])
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    (worst, tap_a, tap_b), totals = tap_coupling(capacitors)
    print(f"coupling_ab_max_ff = {worst * 1e15:.6g}")
    if worst > 0:
        print(f"worst pair: {tap_a} {tap_b}")
    else:
        print("worst pair: none, no capacitor joins an A tap to a B tap")
    for tap, total in totals.items():
        print(f"{tap}_ff = {total * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
