# ----------------------------------------------------------------------------
# supply_ends.py -- span at both ends of the supply range, from the
# characterisation deck
# ----------------------------------------------------------------------------

# The span is the code at +250 mV less the code at -250 mV, a code being the
# transitions per clock of ring B less those of ring A. Both full-scale levels
# run at 1.62 V and at 1.98 V, at the corner's process and temperature, on
# the analog top without the datapath, as the characterisation runs them.
# Each level's own vdd, set after the sign-off header's, moves the supply;
# the taps' high level shows that it did, so a level whose taps top out at
# another supply is an error.

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from islark.characterise import (DEFAULT_STOP_S, LEVEL_COST_S, LEVEL_DECK, STOP_S, CharacteriseError,
                                 load_tap_file, read_taps)
from islark.gate import SHORT, cost_lines, ledger
from islark.levels import LevelError, environment, run_deck, write_deck

SUPPLIES_V = (1.62, 1.98)
LEVELS_V = (-0.25, 0.25)
# A tap spends about half of each period high, at the supply less nothing
# but its switch's small drop and plus coupling overshoot, so its 95th
# percentile lies within a few percent of the supply. The two supplies are
# 20 % apart, so 8 % tells them apart.
HIGH_PERCENTILE = 95
HIGH_TOLERANCE = 0.08


def level_folder(out, supply, level):
    return out / f"vdd{supply:.2f}_{'m' if level < 0 else 'p'}{abs(level) * 1e3:03.0f}".replace(".", "_")


def level_pairs(supply, level, stop_s):
    return [("vdiff", f"{level:.6g}"), ("tight", "0"), ("tstop", f"{stop_s * 1e9:g}n"), ("vdd", f"{supply:g}")]


# Each ring's taps must top out at the supply that the level sets.
def check_supply(path, supply):
    data = load_tap_file(path)
    for ring, column in (("A", 1), ("B", 3)):
        high = float(np.percentile(data[:, column], HIGH_PERCENTILE))
        if abs(high / supply - 1) > HIGH_TOLERANCE:
            raise CharacteriseError(f"{path}: ring {ring}'s taps top out near {high:.3f} V, "
                                    f"not at the {supply:g} V that the level sets")
    return True


def gain_change_pct(span_low, span_high):
    if span_low <= 0 or span_high <= 0:
        raise CharacteriseError(f"a span is not positive: {span_low:g} and {span_high:g} codes")
    return 100 * (span_high / span_low - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.supply_ends",
                                     description="Span at +-250 mV at 1.62 V and 1.98 V at this corner.")
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        out = Path(environment("SIGNOFF_DIR"))
        stop = STOP_S.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_STOP_S)
        jobs = []
        for supply in SUPPLIES_V:
            for level in LEVELS_V:
                folder = level_folder(out, supply, level)
                write_deck(LEVEL_DECK, folder, level_pairs(supply, level, stop), datapath=False)
                jobs.append((supply, level, folder))
        with ThreadPoolExecutor(len(jobs)) as pool:
            list(pool.map(lambda job: run_deck(job[2], SHORT, LEVEL_COST_S), jobs))
        codes = {}
        for supply, level, folder in jobs:
            check_supply(folder / "taps.txt", supply)
            ring_a, ring_b = read_taps(folder / "taps.txt", supply)
            codes[supply, level] = ring_b - ring_a
        spans = [codes[supply, LEVELS_V[1]] - codes[supply, LEVELS_V[0]] for supply in SUPPLIES_V]
        change = gain_change_pct(*spans)
    except (CharacteriseError, LevelError, OSError, ValueError) as error:
        print(f"islark.supply_ends: error: {error}", file=sys.stderr)
        return 1

    for (supply, level), code in sorted(codes.items()):
        print(f"supply {supply:.2f} V level {level * 1e3:+4.0f} mV code {code:+.3f}")
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    figures = {"span_low_codes": spans[0], "span_high_codes": spans[1], "gain_change_pct": change}
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
