# ----------------------------------------------------------------------------
# rtl_bench.py -- datapath words against the reference, model in rate mode
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from islark.model import DESIGN
from islark.reference import DumpError, compare, read_dump

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "islark_rtl_tb.sv"
CLOCKS = 200
WORKERS = 2


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Each case runs twice from en, once from each of its two ring states.
def case(name, rate_a, rate_b, first_state, second_state, fraction=0.5):
    return dict(name=name, rate_a=rate_a, rate_b=rate_b, first_state=first_state,
                second_state=second_state, fraction=fraction)


# Ring A steps through every residue of its count modulo 14 (31 and 14 share
# no factor) while en meets it in every ring state.
RESIDUES = [
    case(f"residue_{(20 + 31 * index) % 14}", 20 + 31 * index, 449.63 - 31 * index,
         index, (index + 7) % 14)
    for index in range(14)
]

# Rates carry odd decimals where whole ones would put a sampled phase on a
# SAFF threshold, which the reference refuses.
COUNTS = [
    case("count_20_137", 20, 137.3, 0, 7),
    case("count_137_190", 137.4, 190, 2, 9),
    case("count_190_305", 190, 305.2, 4, 11),
    case("count_305_450", 305, 450, 3, 12),
    case("count_450_20", 450, 20, 11, 2),
    case("count_equal", 190.2371, 190.2371, 5, 9),
    case("count_fraction", 190.3713, 189.9127, 13, 6, fraction=0.3),
    case("count_late_fraction", 233.7139, 229.0811, 8, 1, fraction=0.8),
]

OVERLOAD = [
    case("overload_a_stopped", 0.4, 450, 0, 0),
    case("overload_b_stopped", 449.3127, 0.7013, 9, 4),
    case("overload_both_ends", 20, 449.9, 1, 8),
    case("saturation_high", 20, 600.37, 2, 9),
    case("saturation_low", 600, 20, 6, 13),
]

CASES = RESIDUES + COUNTS + OVERLOAD


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def build(folder, bench=BENCH):
    image = Path(folder) / f"{bench.stem}.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, DESIGN), str(bench)],
                         capture_output=True, text=True)
    if run.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return image


def simulate(image, settings, clocks=CLOCKS):
    arguments = [f"+{key}={value}" for key, value in settings.items() if key != "name"]
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+clocks={clocks}", *arguments],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise BenchError(f"{settings['name']}: vvp exited with {run.returncode}:\n"
                         f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return read_dump(run.stdout, settings["name"])


def main():
    with tempfile.TemporaryDirectory(prefix="islark_rtl_") as folder:
        try:
            image = build(folder)
            with ThreadPoolExecutor(WORKERS) as pool:
                dumps = list(pool.map(lambda settings: simulate(image, settings), CASES))
            results = [compare(dump) for dump in dumps]
        except (BenchError, DumpError) as error:
            print(f"rtl bench error: {error}", file=sys.stderr)
            return 1

    total_compared = total_failures = total_garbled = 0
    for settings, dump, (compared, failures, notes) in zip(CASES, dumps, results):
        print(f"case {settings['name']:<22} compared {compared:5d} failures {failures:4d} "
              f"garbled {dump.garbled:4d}")
        for note in notes:
            print(f"  {note}")
        total_compared += compared
        total_failures += failures
        total_garbled += dump.garbled

    # Without garbled samples the counter selection would go unchecked.
    if total_garbled == 0:
        print("rtl bench error: no counter sample was garbled", file=sys.stderr)
        return 1
    print(f"garbled = {total_garbled}")
    print(f"failures = {total_failures}")
    print(f"compared = {total_compared}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
