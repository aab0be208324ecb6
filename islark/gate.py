# ----------------------------------------------------------------------------
# gate.py -- one admission point for every ngspice job of a run
# ----------------------------------------------------------------------------

# Every ngspice job that a bench command starts waits here for one of as many
# slots as the machine has cores, so that the sign-off runs of both
# configurations, side by side, never hold more simulators than cores
# (doc/failures/oversubscribed_jobs.rst). The gate counts only admitted,
# running simulators: a job waiting for a slot holds none. The plain decks
# that signoff starts itself are ngspice processes without the gate's tag,
# and count against the same cores while they run.
#
# Long jobs (whole-circuit levels, ramp parts, supply levels, the ring lock)
# never hold the last slot, which is kept for short jobs (characterisations,
# steps, operating points), so that no bench waits behind the whole queue of
# whole-circuit levels. Within each kind the job of the largest expected CPU
# time is admitted first, then the earliest to arrive.

import argparse
import fcntl
import os
import resource
import subprocess
import sys
import threading
import time
from collections import Counter
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

# One gate for the machine: the fault copies that signoff makes of the
# project, and both configurations, queue at the same point.
GATE = Path(os.environ.get("ISLARK_GATE") or "/tmp/islark-gate")
TAG = "ISLARK_GATE_JOB"
POLL_S = 0.5
BACK_POLL_S = 5.0
LONG, SHORT = "long", "short"


class GateError(RuntimeError):
    """A job that could not be admitted or did not run."""


def cores():
    return len(os.sched_getaffinity(0))


# ----------------------------------------------------------------------------
# State
# ----------------------------------------------------------------------------

def alive(pid):
    return Path(f"/proc/{pid}").exists()


# Waiting markers are named waiting.KIND.COST.ARRIVAL.PID.THREAD; those of
# ended processes are dropped.
@dataclass(frozen=True, order=True)
class Waiter:
    rank: tuple
    name: str
    kind: str


def waiters(gate):
    found = []
    for marker in gate.glob("waiting.*"):
        fields = marker.name.split(".")
        if len(fields) != 6 or fields[1] not in (LONG, SHORT):
            raise GateError(f"{marker}: not a waiting marker")
        kind, cost, arrival, pid = fields[1], float(fields[2]), int(fields[3]), int(fields[4])
        if not alive(pid):
            marker.unlink(missing_ok=True)
            continue
        found.append(Waiter((-cost, arrival, marker.name), marker.name, kind))
    return sorted(found)


# A slot file is held by an flock for as long as its job runs.
def held(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def slot_paths(gate, kind, count):
    return [gate / f"{kind}.{index}" for index in range(count)]


# The /proc entries of the machine's ngspice processes; one that ends while
# it is read is left out.
def simulator_entries():
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice":
                yield entry
        except OSError:
            continue


# Simulators that no gate admitted: signoff's own plain decks.
def foreign_simulators():
    count = 0
    for entry in simulator_entries():
        try:
            environment = (entry / "environ").read_bytes().split(b"\0")
        except OSError:
            continue
        if not any(item.startswith(TAG.encode() + b"=") for item in environment):
            count += 1
    return count


@dataclass(frozen=True)
class Load:
    long: int
    short: int
    foreign: int


def load(gate, count):
    return Load(sum(map(held, slot_paths(gate, LONG, count - 1))),
                sum(map(held, slot_paths(gate, SHORT, count))),
                foreign_simulators())


# A long job leaves one slot to short jobs and foreign decks. A short job
# takes the kept slot, and any other free core only while no long job waits,
# so that short jobs never hold back the long ones that set the run's end.
def admissible(kind, now, count, long_waiting=False):
    others = now.short + now.foreign
    if kind == LONG:
        return now.long < count - 1 and now.long + max(1, others) < count
    return now.long + others < count and (others == 0 or not long_waiting)


def free_slot(paths):
    for path in paths:
        handle = open(path, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return path, handle
    return None, None


@contextmanager
def queue_lock(gate):
    with open(gate / "queue.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


# Each poll reads every marker, so the whole queue polling at once costs a
# core. Only the first waiters of a queue can be admitted within the next
# few seconds: the rest look again less often.
def poll_interval(position, count):
    return POLL_S if position < count else BACK_POLL_S


@contextmanager
def slot(kind, cost_s, gate=None, count=None):
    """Wait for a slot of this kind, and hold it for the body: yields its path."""
    if kind not in (LONG, SHORT):
        raise GateError(f"a job is {LONG} or {SHORT}, not {kind!r}")
    gate = Path(gate or GATE)
    count = count or cores()
    if count < 2:
        raise GateError(f"the gate keeps a slot for short jobs, so it needs two cores, not {count}")
    gate.mkdir(parents=True, exist_ok=True)
    marker = gate / f"waiting.{kind}.{max(0.0, cost_s):.0f}.{time.time_ns()}.{os.getpid()}.{threading.get_ident()}"
    marker.touch()
    handle = None
    try:
        while handle is None:
            with queue_lock(gate):
                everyone = waiters(gate)
                queue = [waiter for waiter in everyone if waiter.kind == kind]
                position = next((index for index, waiter in enumerate(queue) if waiter.name == marker.name), 0)
                long_waiting = any(waiter.kind == LONG for waiter in everyone)
                if queue and queue[0].name == marker.name and admissible(kind, load(gate, count), count,
                                                                          long_waiting):
                    path, handle = free_slot(slot_paths(gate, kind, count - 1 if kind == LONG else count))
                    if handle:
                        marker.unlink()
            if handle is None:
                time.sleep(poll_interval(position, count))
    finally:
        marker.unlink(missing_ok=True)
    try:
        yield path
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cost:
    """One ngspice job: CPU from the rusage of the process, wall time, and the wait for a slot.

    A job whose results were copied from the same job of another bench
    (islark.share) cost no CPU here and names that job's folder."""
    name: str
    cpu_s: float
    wall_s: float
    wait_s: float
    shared_from: str = ""


def simulate(argv, cwd, log, kind, cost_s, gate=None, count=None):
    """Run one simulator through the gate; returns its exit status and Cost."""
    arrived = time.monotonic()
    with slot(kind, cost_s, gate, count) as path, open(log, "w") as stream:
        started = time.monotonic()
        process = subprocess.Popen(argv, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=os.environ | {TAG: str(path)})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        ended = time.monotonic()
    return process.returncode, Cost(Path(cwd).name, usage.ru_utime + usage.ru_stime,
                                     ended - started, started - arrived)


# The costs of this process's jobs, which its bench command prints.
_LEDGER, _LEDGER_LOCK = [], threading.Lock()


def record(cost):
    with _LEDGER_LOCK:
        _LEDGER.append(cost)


def ledger():
    with _LEDGER_LOCK:
        return list(_LEDGER)


def cost_lines(costs, bench_wall_s):
    """The lines that a bench command prints about its own ngspice jobs."""
    lines = [f"cost job {cost.name} cpu_s {cost.cpu_s:.1f} wall_s {cost.wall_s:.1f} wait_s {cost.wait_s:.1f}"
             + (f" shared_from {cost.shared_from}" if cost.shared_from else "")
             for cost in costs]
    total = sum(cost.cpu_s for cost in costs)
    shared = sum(1 for cost in costs if cost.shared_from)
    lines.append(f"cost jobs {len(costs)} shared {shared} cpu_s {total:.1f} cpu_min {total / 60:.2f} "
                 f"longest_cpu_s {max((cost.cpu_s for cost in costs), default=0):.1f} "
                 f"bench_wall_s {bench_wall_s:.1f}")
    return "".join(line + "\n" for line in lines)


# ----------------------------------------------------------------------------
# Watch
# ----------------------------------------------------------------------------

# The whole run's count of ngspice processes, sampled: each sample's time,
# count, and the CPU seconds so far of each process (from /proc, so a
# process's last sample is its CPU within one interval), and once for each
# process the folder that it runs in, which names its bench and corner.
def sample():
    ticks = os.sysconf("SC_CLK_TCK")
    found = {}
    for entry in simulator_entries():
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        found[int(entry.name)] = ((int(fields[11]) + int(fields[12])) / ticks, folder)
    return found


def watch(log, every_s, stop):
    started, seen = time.monotonic(), set()
    with open(log, "w") as stream:
        stream.write("# islark.gate watch: seconds, ngspice processes, then pid:cpu_s for each\n")
        while not stop.is_set():
            found = sample()
            stream.write(f"{time.monotonic() - started:.1f} {len(found)} "
                         + " ".join(f"{pid}:{cpu:.1f}" for pid, (cpu, _) in sorted(found.items())) + "\n")
            for pid in sorted(found.keys() - seen):
                stream.write(f"# pid {pid} {found[pid][1]}\n")
            seen |= found.keys()
            stream.flush()
            stop.wait(every_s)


@dataclass(frozen=True)
class Watched:
    samples: int
    interval_s: float
    over_s: float
    peak: int
    cpu_by_bench: dict


# A run folder of signoff's is .../CONFIG/spec/BENCH/CORNER[/JOB]; any other
# folder stands for itself.
def bench_of(folder):
    parts = Path(folder).parts
    if "spec" in parts[1:-1]:
        index = len(parts) - 1 - parts[::-1].index("spec")
        return f"{parts[index - 1]} {parts[index + 1]}"
    return str(folder)


def summarise(log, count):
    times, counts, cpu, folders = [], [], {}, {}
    for line in Path(log).read_text().splitlines():
        if line.startswith("# pid "):
            _, _, pid, folder = line.split(" ", 3)
            folders[int(pid)] = folder
            continue
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            times.append(float(fields[0]))
            counts.append(int(fields[1]))
            for item in fields[2:]:
                pid, seconds = item.split(":")
                cpu[int(pid)] = float(seconds)
        except (ValueError, IndexError):
            raise GateError(f"{log}: unparsed line {line!r}") from None
        if len(fields) - 2 != counts[-1]:
            raise GateError(f"{log}: a sample counts {counts[-1]} processes and lists {len(fields) - 2}")
    if len(times) < 2:
        raise GateError(f"{log}: fewer than two samples")
    missing = cpu.keys() - folders.keys()
    if missing:
        raise GateError(f"{log}: process {min(missing)} has no folder line")
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    over = sum(step for step, number in zip(steps, counts) if number > count)
    by_bench = Counter()
    for pid, seconds in cpu.items():
        by_bench[bench_of(folders[pid])] += seconds
    return Watched(len(times), max(steps), over, max(counts), dict(by_bench))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m islark.gate",
                                     description="Run a command while sampling the machine's ngspice processes.")
    parser.add_argument("--log", type=Path, required=True, help="sample file to write")
    parser.add_argument("--every", type=float, default=5.0, help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- COMMAND ...")
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command to run")
    arguments.log.parent.mkdir(parents=True, exist_ok=True)
    stop = threading.Event()
    watcher = threading.Thread(target=watch, args=(arguments.log, arguments.every, stop), daemon=True)
    started = time.monotonic()
    watcher.start()
    status = subprocess.call(command)
    stop.set()
    watcher.join()
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        watched = summarise(arguments.log, cores())
    except (GateError, OSError) as error:
        print(f"islark.gate: error: {error}", file=sys.stderr)
        return 1
    print(f"gate: {' '.join(command)}: exit {status}, wall {wall / 60:.1f} min, "
          f"CPU of its processes {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")
    print(f"gate: {watched.samples} samples of the ngspice processes, at most {watched.interval_s:.1f} s apart; "
          f"more than {cores()} for {watched.over_s / 60:.1f} min, at most {watched.peak}")
    for bench, seconds in sorted(watched.cpu_by_bench.items()):
        print(f"gate: ngspice CPU of {bench}: {seconds / 60:.1f} min")
    print(f"gate: ngspice CPU in all {sum(watched.cpu_by_bench.values()) / 60:.1f} min, "
          f"each process to within one sample")
    return status


if __name__ == "__main__":
    sys.exit(main())
