# ----------------------------------------------------------------------------
# deck.py -- one plain deck as one ngspice job through the gate
# ----------------------------------------------------------------------------

# A plain deck that signoff runs itself cannot wait for a slot, so it runs
# here instead, composed as signoff composes a plain deck: its title, the
# sign-off header and cell netlist, then its own lines with every include
# pasted in place, less the subcircuits that the netlist defines. Its
# elements keep their order, and so does every mismatch draw. Its figure
# lines and the echoed lines named are printed for signoff to read.

import argparse
import re
import sys
import time
from pathlib import Path

from islark.gate import LONG, SHORT, cost_lines, ledger
from islark.levels import ROOT, LevelError, environment, run_deck
from islark.share import ShareError, expand as paste

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
FIGURE = re.compile(r"^[A-Za-z_]\w* = \S+\s*$")


def expand(path):
    """The lines of a deck file with its includes pasted in place."""
    try:
        return paste(path)
    except ShareError as error:
        raise LevelError(str(error)) from None


def defined(netlist):
    return {found.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (found := SUBCKT.match(line))}


# The netlist's subcircuits replace the deck's own copies of them.
def drop_subcircuits(lines, names):
    kept, inside = [], False
    for line in lines:
        found = SUBCKT.match(line)
        if found and found.group(1).lower() in names:
            inside = True
        elif inside and ENDS.match(line):
            inside = False
            continue
        if not inside:
            kept.append(line)
    if inside:
        raise LevelError("a subcircuit of the deck has no .ends")
    return kept


def compose(template, folder):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    title, *body = expand(template)
    deck = [title, f".include {header}", f".include {netlist}", *drop_subcircuits(body, defined(netlist))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text("\n".join(deck).replace("$ROOT", str(ROOT)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.deck",
                                     description="Run one plain deck as one job of the gate.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--cost", type=float, required=True, help="expected CPU seconds, which orders the queue")
    parser.add_argument("--short", action="store_true", help="a short job, which may take the kept slot")
    parser.add_argument("--echo", default="", metavar="WORD[,WORD]",
                        help="the first words of the deck's own lines to print beside its figures")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        folder = Path(environment("SIGNOFF_DIR")) / arguments.deck.stem
        compose(ROOT / arguments.deck, folder)
        output = run_deck(folder, SHORT if arguments.short else LONG, arguments.cost)
    except (LevelError, OSError) as error:
        print(f"islark.deck: error: {error}", file=sys.stderr)
        return 1
    lines = output.splitlines()
    words = {word for word in arguments.echo.split(",") if word}
    sys.stdout.write("".join(line + "\n" for line in lines if line.split(" ", 1)[0] in words))
    sys.stdout.write(cost_lines(ledger(), time.monotonic() - started))
    sys.stdout.write("".join(line + "\n" for line in lines if FIGURE.match(line)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
