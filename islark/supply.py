# ----------------------------------------------------------------------------
# supply.py -- supply shift, gain change and offset: codes at both supply ends
# ----------------------------------------------------------------------------

# Each level is one ngspice job of benches/supply_level.sp on the analog top
# without the datapath, taken through the gate beside the other benches' jobs.
# A level's code is 14 (f_B - f_A) tclk, the transitions per clock that the
# datapath would give, from ten periods of tap 0 of each ring.
#
# Levels 0 and 1 take the zero-input code at 1.62 V and 1.98 V, 2 and 3 the
# full-scale levels at the corner's own supply, and 4 the zero-input code
# there. The gain change needs +250 mV at both supply ends, so 5 (1.62 V)
# and 7 (1.98 V) run where the corner's own supply is not that end; at a
# corner whose own supply is an end, levels 2 and 0 or 1 serve that end.
# The recorded offset run takes level 4 alone, and the recorded gain run
# both full-scale levels at both ends (5 to 8).

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from islark.gate import LONG, cost_lines, ledger
from islark.levels import ROOT, LevelError, environment, run_deck, write_deck

TEMPLATE = ROOT / "benches" / "supply_level.sp"
LOW_V, HIGH_V = 1.62, 1.98
FULL_SCALE_V = 0.25

# level: (supply, or None for the corner's own; differential input)
LEVELS = {0: (LOW_V, 0.0), 1: (HIGH_V, 0.0), 2: (None, FULL_SCALE_V), 3: (None, -FULL_SCALE_V),
          4: (None, 0.0), 5: (LOW_V, FULL_SCALE_V), 6: (LOW_V, -FULL_SCALE_V),
          7: (HIGH_V, FULL_SCALE_V), 8: (HIGH_V, -FULL_SCALE_V)}

# Expected CPU seconds of one level at reltol 1e-4 (70 to 172 measured in
# the tolerance trial of the solver note, section 6), which orders it in the
# gate's queue of long jobs.
LEVEL_COST_S = 120

CODE = re.compile(r"^level (\d+) vdda \S+ vdiff \S+ f_a_mhz \S+ f_b_mhz \S+ code (\S+)\s*$", re.MULTILINE)


class SupplyError(RuntimeError):
    """A supply level that gave no code."""


def at_end(supply, end):
    return abs(supply - end) < 1e-6


def signoff_levels(supply):
    if at_end(supply, LOW_V):
        return (0, 1, 2, 3, 7)
    if at_end(supply, HIGH_V):
        return (0, 1, 2, 3, 5)
    return (0, 1, 2, 3, 4, 5, 7)


MODES = {"signoff": signoff_levels, "offset": lambda supply: (4,), "gain": lambda supply: (5, 6, 7, 8)}


def read_code(output, level):
    found = [(int(number), value) for number, value in CODE.findall(output)]
    if len(found) != 1 or found[0][0] != level:
        raise SupplyError(f"level {level}: expected one code line, found {len(found)}")
    try:
        code = float(found[0][1])
    except ValueError:
        code = math.nan
    if not math.isfinite(code):
        raise SupplyError(f"level {level}: code {found[0][1]!r} is not a finite number")
    return code


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gain_figures(codes):
    span_low = codes[5] - codes[6]
    span_high = codes[7] - codes[8]
    return {"span_low_codes": span_low, "span_high_codes": span_high,
            "gain_change_pct": 100 * (span_high / span_low - 1)}


def signoff_figures(codes, supply):
    codes = dict(codes)
    if at_end(supply, LOW_V):
        codes[4], codes[5] = codes[0], codes[2]
    if at_end(supply, HIGH_V):
        codes[4], codes[7] = codes[1], codes[2]
    span = codes[2] - codes[3]
    shift = codes[1] - codes[0]
    # differential gain over the upper half of the range at each supply end
    gain_low = codes[5] - codes[0]
    gain_high = codes[7] - codes[1]
    return {"span_codes": span, "shift_codes": shift, "shift_pct": 100 * abs(shift) / span,
            "offset_mv": 500 * codes[4] / span, "gain_low_codes": gain_low, "gain_high_codes": gain_high,
            "gain_change_pct": 100 * (gain_high / gain_low - 1)}


def figures(mode, codes, supply):
    if mode == "offset":
        return {"offset_codes": codes[4]}
    if mode == "gain":
        return gain_figures(codes)
    return signoff_figures(codes, supply)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def parse_levels(text):
    if not text:
        return set()
    try:
        levels = {int(item) for item in text.split(",")}
    except ValueError:
        raise SupplyError(f"{text!r} is not a list of level numbers") from None
    if not levels <= LEVELS.keys():
        raise SupplyError(f"{text!r} names levels {sorted(levels - LEVELS.keys())} that do not exist")
    return levels


def level_pairs(level, supply, loose):
    own, vd = LEVELS[level]
    return [("level", str(level)), ("supply", f"{own if own is not None else supply:g}"),
            ("vd", f"{vd:g}"), ("loose", "1" if level in loose else "0")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.supply",
                                     description="Codes at both supply ends, one ngspice job a level.")
    parser.add_argument("--mode", choices=sorted(MODES), default="signoff")
    parser.add_argument("--loose", default="", metavar="N[,N]",
                        help="levels run at reltol 1e-3 with trtol 2 instead of reltol 1e-4")
    parser.add_argument("--levels", default="", metavar="N[,N]",
                        help="run only these levels and print their codes, without figures (for trials)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        out = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        loose = parse_levels(arguments.loose)
        levels = MODES[arguments.mode](supply)
        if arguments.levels:
            levels = tuple(level for level in levels if level in parse_levels(arguments.levels))
        folders = {level: out / f"level{level}" for level in levels}
        for level, folder in folders.items():
            write_deck(TEMPLATE, folder, level_pairs(level, supply, loose), datapath=False)
        with ThreadPoolExecutor(len(folders)) as pool:
            outputs = dict(zip(folders, pool.map(lambda folder: run_deck(folder, LONG, LEVEL_COST_S),
                                                 folders.values())))
        codes = {level: read_code(output, level) for level, output in outputs.items()}
        values = {} if arguments.levels else figures(arguments.mode, codes, supply)
    except (LevelError, SupplyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"islark.supply: error: {error}", file=sys.stderr)
        return 1

    for level, output in outputs.items():
        sys.stdout.write("".join(line + "\n" for line in output.splitlines() if CODE.match(line)))
    print(f"loose levels: {', '.join(map(str, sorted(loose & set(levels)))) or 'none'}")
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
