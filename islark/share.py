# ----------------------------------------------------------------------------
# share.py -- one run of each identical ngspice job within a sign-off run
# ----------------------------------------------------------------------------

# The dc and model benches both characterise the rings at each process corner,
# and their ten characterisation jobs are the same decks on the same netlist.
# Within one sign-off run (make signoff names a share folder in ISLARK_SHARE)
# a job is run once: its key is the hash of its command and of its deck with
# every include pasted in, comment lines left out, so the header's corner,
# temperature, supply and mismatch seed, the netlist and the deck's own
# parameters all key it. The first job of a key holds the key's lock while it
# waits at the gate and runs; another job of that key waits on the lock,
# holding no slot, and then takes a copy of every file that the first one
# wrote. A job that failed leaves nothing, so the next one runs itself.
# Without ISLARK_SHARE every job runs.

import fcntl
import hashlib
import os
import re
import shutil
import time
from pathlib import Path

from islark.gate import Cost

SHARE = "ISLARK_SHARE"
COMMENT = re.compile(r"^\s*\*")
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
SOURCE = "shared_from.txt"


class ShareError(RuntimeError):
    """A deck whose key cannot be made."""


def expand(path, chain=()):
    """The lines of a deck file with its includes pasted in place."""
    path = Path(path).resolve()
    if path in chain:
        raise ShareError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            lines += expand(path.parent / found.group(1), (*chain, path))
        else:
            lines.append(line)
    return lines


def deck_lines(path):
    """A deck's lines with every include pasted in and comment lines left out."""
    return [line for line in expand(path) if not COMMENT.match(line)]


def job_key(deck, argv):
    digest = hashlib.sha256()
    digest.update("\0".join(argv).encode())
    digest.update(b"\0")
    digest.update("\n".join(deck_lines(deck)).encode())
    return digest.hexdigest()


def share_folder():
    root = os.environ.get(SHARE)
    return Path(root) if root else None


def take_copy(stored, folder, deck):
    for item in stored.iterdir():
        if item.name in (deck.name, SOURCE):
            continue
        target = folder / item.name
        if item.is_dir():
            shutil.copytree(item, target, dirs_exist_ok=True)
        else:
            shutil.copy2(item, target)


def keep_copy(folder, deck, stored):
    partial = stored.with_name(stored.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    shutil.copytree(folder, partial, ignore=lambda _, names: [name for name in names if name == deck.name])
    (partial / SOURCE).write_text(f"{folder}\n")
    partial.rename(stored)


def run_once(folder, deck, argv, run):
    """Run the job (run() gives its exit status and Cost) or copy its results; returns the same pair."""
    folder, deck = Path(folder), Path(deck)
    share = share_folder()
    if share is None:
        return run()
    share.mkdir(parents=True, exist_ok=True)
    key = job_key(deck, argv)
    stored = share / key
    arrived = time.monotonic()
    with open(share / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            if stored.is_dir():
                take_copy(stored, folder, deck)
                source = (stored / SOURCE).read_text().strip()
                return 0, Cost(folder.name, 0.0, 0.0, time.monotonic() - arrived, shared_from=source)
            status, cost = run()
            if status == 0:
                keep_copy(folder, deck, stored)
            return status, cost
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
