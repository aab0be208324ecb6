# ----------------------------------------------------------------------------
# levels.py -- whole-circuit bench levels as parallel ngspice jobs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from islark.gate import LONG, SHORT, cost_lines, ledger, record, simulate
from islark.share import ShareError, run_once
from islark.codes import HEADER, RecordError, measure_level, measure_ramp, measure_span, read_record

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "islark.spice"
INCLUDE = re.compile(r"^\s*\.include\s", re.IGNORECASE)
ERROR = re.compile(r"^.*(\berror\b|cannot open|failed to load).*$", re.IGNORECASE | re.MULTILINE)


class LevelError(RuntimeError):
    """A level that did not simulate."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LevelError(f"{name} is not set; run this through signoff")
    return value


def parse_level(text):
    name, colon, settings = text.partition(":")
    if not colon or not name or not settings:
        raise LevelError(f"level {text!r} is not NAME:PARAM=VALUE[,PARAM=VALUE]")
    pairs = []
    for item in settings.split(","):
        key, equals, value = item.partition("=")
        if not equals or not key.strip() or not value.strip():
            raise LevelError(f"level {text!r} has a bad setting {item!r}")
        pairs.append((key.strip(), value.strip()))
    return name, pairs


# A lone level is measured against the input it sets.
def level_vdiff(levels):
    if len(levels) != 1:
        raise LevelError(f"mode level takes one level, not {len(levels)}")
    name, pairs = levels[0]
    settings = dict(pairs)
    if "vdiff" not in settings:
        raise LevelError(f"level {name!r} sets no vdiff")
    try:
        return float(settings["vdiff"])
    except ValueError:
        raise LevelError(f"level {name!r} has vdiff {settings['vdiff']!r}, not a number") from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# signoff's own header (models and kit cells) and cell netlist replace the
# deck's includes, and the analog top is pasted in without its includes, so
# every listed cell is the one that signoff hands over. The shared drive and datapath files are pasted
# in too, so that $ROOT in them is filled in like the deck's own.
# A deck without the top (datapath None) keeps only its own body.
def write_deck(template, folder, pairs, datapath=True, includes=()):
    lines = template.read_text().splitlines()
    title, body = lines[0], [line for line in lines[1:] if not INCLUDE.match(line)]
    top, drive = [], []
    if datapath is not None:
        top = [line for line in TOP.read_text().splitlines() if not INCLUDE.match(line)]
        names = ("islark_drive.inc", "islark_datapath.inc") if datapath else ("islark_drive.inc",)
        drive = [line for name in names for line in (ROOT / "benches" / name).read_text().splitlines()]
    deck = [title,
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            *(f".include {path}" for path in includes),
            *top,
            *drive,
            *body]
    end = max(index for index, line in enumerate(deck) if line.strip().lower() == ".end")
    deck[end:end] = [f".param {key} = {value}" for key, value in pairs]
    text = "\n".join(deck).replace("$ROOT", str(ROOT)) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(text)


# Expected CPU seconds of one simulated whole-circuit clock at each process
# corner, which order the levels in the gate's queue; two clean-clone CI
# runs of earlier states of these sources measured 13.1 and 17.5 at ss, 26.1
# and 32.0 at tt, and 33.3 and 42.4 at ff (README, simulation cost).
CLOCK_CPU_S = {"ss": 15.0, "tt": 30.0, "ff": 45.0}
LEAD_CLOCKS = 4


def clock_cost_s(clocks):
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    return clocks * CLOCK_CPU_S.get(process, CLOCK_CPU_S["ff"])


def run_level(folder, cost_s):
    output = run_deck(folder, LONG, cost_s)
    if not (folder / "codes.txt").is_file():
        raise LevelError(f"{folder.name}: no code record was written")
    return output


# Every ngspice job takes a slot of the one gate (islark.gate), and its cost
# goes into the ledger that the bench command prints. A job that another
# bench of the same sign-off run has already run is copied (islark.share).
def run_deck(folder, kind=SHORT, cost_s=60):
    argv = ["ngspice", "-b", "level.sp"]
    try:
        status, cost = run_once(folder, folder / "level.sp", argv,
                                lambda: simulate(argv, folder, folder / "run.log", kind, cost_s))
    except ShareError as error:
        raise LevelError(f"{folder.name}: {error}") from None
    record(cost)
    output = (folder / "run.log").read_text()
    if status != 0:
        raise LevelError(f"{folder.name}: ngspice exited with {status}")
    found = ERROR.search(output)
    if found:
        raise LevelError(f"{folder.name}: ngspice said {found.group(0).strip()!r}")
    return output


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Levels are joined in the order given, each one's clocks and times moved on
# past the last, so the joined record reads as one run.
def join_records(folders, target):
    rows, clock_offset, time_offset = [], 0, 0.0
    for folder in folders:
        record = read_record(folder / "codes.txt")
        for clock, time, vdiff, code in zip(record.clock, record.time, record.vdiff, record.code):
            rows.append((int(clock) + clock_offset, time + time_offset, vdiff, int(code)))
        clock_offset = rows[-1][0] + 1
        time_offset = rows[-1][1]
    lines = list(HEADER) + [f"{clock} {time:.9e} {vdiff:.6g} 1 {code}" for clock, time, vdiff, code in rows]
    target.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.levels",
                                     description="Run bench levels side by side and measure the joined codes.")
    parser.add_argument("mode", choices=("dc", "level", "ramp"))
    parser.add_argument("template", type=Path)
    parser.add_argument("levels", nargs="+", metavar="NAME:PARAM=VALUE[,PARAM=VALUE]")
    parser.add_argument("--clocks", type=int, required=True, help="clocks each level must hold (dc, level) or all levels (ramp)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        out = Path(environment("SIGNOFF_DIR"))
        levels = [parse_level(text) for text in arguments.levels]
        if arguments.mode == "level":
            vdiff = level_vdiff(levels)
        folders = [out / name for name, _ in levels]
        for folder, (_, pairs) in zip(folders, levels):
            write_deck(arguments.template, folder, pairs)
        cost = clock_cost_s(arguments.clocks / len(folders) + LEAD_CLOCKS)
        with ThreadPoolExecutor(len(folders)) as pool:
            outputs = list(pool.map(lambda folder: run_level(folder, cost), folders))
        join_records(folders, out / "codes.txt")
        record = read_record(out / "codes.txt")
        if arguments.mode == "dc":
            result = measure_span(record, arguments.clocks)
        elif arguments.mode == "level":
            result = measure_level(record, vdiff, arguments.clocks)
        else:
            result = measure_ramp(record, arguments.clocks)
    except (LevelError, RecordError, OSError) as error:
        print(f"islark.levels: error: {error}", file=sys.stderr)
        return 1

    for output in outputs:
        sys.stdout.write("".join(line + "\n" for line in output.splitlines() if line.startswith("clock ")))
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    for name, value in vars(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
