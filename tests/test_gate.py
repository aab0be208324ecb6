# ----------------------------------------------------------------------------
# test_gate.py -- the admission rule, slots held by running jobs, and the
# sampled count of ngspice processes
# ----------------------------------------------------------------------------

import threading
import time

import pytest

import islark.gate

from islark.gate import (BACK_POLL_S, LONG, POLL_S, SHORT, GateError, Load, admissible, bench_of, held,
                         poll_interval, simulate, slot, slot_paths, summarise, waiters)


# Simulators that other work runs on this machine would hold the tests' own
# small gates, so they are not counted here.
@pytest.fixture(autouse=True)
def no_foreign_simulators(monkeypatch):
    monkeypatch.setattr(islark.gate, "foreign_simulators", lambda: 0)


# ----------------------------------------------------------------------------
# Admission rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("now, long_ok, short_ok", [
    (Load(0, 0, 0), True, True),
    (Load(6, 0, 0), True, True),
    # seven long jobs: the last core is kept for a short one
    (Load(7, 0, 0), False, True),
    (Load(6, 1, 0), True, True),
    (Load(7, 1, 0), False, False),
    # a plain deck that signoff started itself takes the kept core first
    (Load(6, 0, 1), True, True),
    (Load(6, 0, 2), False, False),
    (Load(0, 0, 8), False, False),
    (Load(0, 7, 0), True, True),
])
def test_admission_on_eight_cores(now, long_ok, short_ok):
    assert admissible(LONG, now, 8) is long_ok
    assert admissible(SHORT, now, 8) is short_ok


# While a long job waits, short jobs keep to the kept core.
@pytest.mark.parametrize("now, short_ok", [
    (Load(0, 0, 0), True),
    (Load(6, 0, 0), True),
    (Load(6, 1, 0), False),
    (Load(0, 1, 0), False),
    (Load(5, 0, 1), False),
])
def test_short_jobs_leave_free_cores_to_waiting_long_ones(now, short_ok):
    assert admissible(SHORT, now, 8, long_waiting=True) is short_ok


def test_long_jobs_never_fill_the_machine():
    for long in range(9):
        for others in range(9):
            now = Load(long, others, 0)
            if admissible(LONG, now, 8):
                assert long + 1 <= 7 and long + 1 + others <= 8


# ----------------------------------------------------------------------------
# Slots and queue
# ----------------------------------------------------------------------------

def test_a_held_slot_is_seen_and_freed(tmp_path):
    with slot(SHORT, 10, gate=tmp_path, count=2) as path:
        assert held(path)
    assert not held(path)


def test_longest_waiting_job_goes_first(tmp_path):
    order = []

    def job(kind, cost):
        with slot(kind, cost, gate=tmp_path, count=2):
            order.append(cost)
            time.sleep(0.05)

    # two cores: one long slot, held while three long jobs queue behind it
    with slot(LONG, 1, gate=tmp_path, count=2):
        threads = [threading.Thread(target=job, args=(LONG, cost)) for cost in (5, 50, 20)]
        for thread in threads:
            thread.start()
        deadline = time.monotonic() + 10
        while len(waiters(tmp_path)) < 3 and time.monotonic() < deadline:
            time.sleep(0.05)
        assert len(waiters(tmp_path)) == 3
    for thread in threads:
        thread.join(30)
    assert order == [50, 20, 5]


def test_short_job_passes_a_queue_of_long_ones(tmp_path):
    done = threading.Event()

    def long_job():
        with slot(LONG, 50, gate=tmp_path, count=2):
            done.wait(30)

    with slot(LONG, 100, gate=tmp_path, count=2):
        waiting = threading.Thread(target=long_job)
        waiting.start()
        started = time.monotonic()
        with slot(SHORT, 1, gate=tmp_path, count=2):
            assert time.monotonic() - started < 5
        assert waiting.is_alive()
    done.set()
    waiting.join(30)


# The first waiters of a queue, as many as cores, look often; the rest less.
def test_only_the_front_of_a_queue_polls_often():
    assert [poll_interval(position, 8) for position in (0, 7, 8, 150)] == [POLL_S, POLL_S, BACK_POLL_S, BACK_POLL_S]
    assert POLL_S < BACK_POLL_S


def test_a_marker_that_is_not_one_fails(tmp_path):
    (tmp_path / "waiting.medium.1.2.3.4").touch()
    with pytest.raises(GateError, match="not a waiting marker"):
        waiters(tmp_path)


def test_markers_of_ended_processes_are_dropped(tmp_path):
    marker = tmp_path / f"waiting.{LONG}.10.1.999999999.1"
    marker.touch()
    assert waiters(tmp_path) == []
    assert not marker.exists()


def test_one_core_cannot_keep_a_slot(tmp_path):
    with pytest.raises(GateError, match="two cores"):
        with slot(SHORT, 1, gate=tmp_path, count=1):
            pass


def test_slot_files_by_kind(tmp_path):
    assert [path.name for path in slot_paths(tmp_path, LONG, 3)] == ["long.0", "long.1", "long.2"]


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def test_simulate_counts_the_child_cpu(tmp_path):
    status, cost = simulate(["python3", "-c", "sum(range(3_000_000))"], tmp_path, tmp_path / "run.log", SHORT, 1,
                            gate=tmp_path / "gate", count=2)
    assert status == 0
    assert cost.cpu_s > 0
    assert cost.wall_s >= cost.cpu_s * 0.5
    assert cost.name == tmp_path.name


def test_simulate_gives_the_exit_status(tmp_path):
    status, _ = simulate(["python3", "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "run.log", SHORT, 1,
                         gate=tmp_path / "gate", count=2)
    assert status == 3


# ----------------------------------------------------------------------------
# Watch
# ----------------------------------------------------------------------------

def test_bench_of_run_folders():
    assert bench_of("/w/build/signoff/islark/spec/dc/tt/m250_1") == "islark dc"
    assert bench_of("/w/build/signoff/vco_core/spec/startup/ff_hot") == "vco_core startup"
    assert bench_of("/w/build/cosim") == "/w/build/cosim"


def test_summary_of_known_samples(tmp_path):
    log = tmp_path / "watch.txt"
    log.write_text("# islark.gate watch\n"
                   "0.0 2 11:1.0 12:2.0\n# pid 11 /w/islark/spec/dc/tt/p1\n# pid 12 /w/islark/spec/idd/tt\n"
                   "5.0 3 11:6.0 12:7.0 13:1.0\n# pid 13 /w/islark/spec/dc/tt/p2\n"
                   "10.0 1 13:6.0\n"
                   "15.0 0 \n")
    watched = summarise(log, 2)
    assert watched.samples == 4
    assert watched.over_s == pytest.approx(5.0)
    assert watched.peak == 3
    assert watched.cpu_by_bench == {"islark dc": pytest.approx(12.0), "islark idd": pytest.approx(7.0)}


@pytest.mark.parametrize("text, message", [
    ("0.0 2 11:1.0\n# pid 11 /a\n5.0 0\n", "counts 2"),
    ("0.0 x\n5.0 0\n", "unparsed"),
    ("0.0 0\n", "fewer than two"),
    ("0.0 1 11:1.0\n5.0 0\n", "no folder line"),
])
def test_summary_of_bad_samples_fails(tmp_path, text, message):
    log = tmp_path / "watch.txt"
    log.write_text(text)
    with pytest.raises(GateError, match=message):
        summarise(log, 2)
