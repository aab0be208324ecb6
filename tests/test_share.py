# ----------------------------------------------------------------------------
# test_share.py -- identical ngspice jobs run once within a sign-off run
# ----------------------------------------------------------------------------

import threading

import pytest

from islark.gate import Cost
from islark.share import SHARE, SOURCE, ShareError, job_key, run_once

ARGV = ["ngspice", "-b", "level.sp"]


def write_job(folder, netlist, body=".param vdiff = 0.1", title="* char level"):
    folder.mkdir(parents=True)
    (folder / "level.sp").write_text(f"{title}\n.include {netlist}\n{body}\n.end\n")
    return folder


def netlist(path, text, first="* bench dc"):
    path.write_text(f"{first}\n{text}\n")
    return path


# A job that writes its results and counts its runs.
class Job:
    def __init__(self, status=0):
        self.runs, self.status = 0, status

    def __call__(self, folder):
        def run():
            self.runs += 1
            (folder / "run.log").write_text(f"run {self.runs} in {folder.name}\n")
            (folder / "taps.txt").write_text("1 2 3\n")
            return self.status, Cost(folder.name, 12.0, 13.0, 1.0)
        return run


def test_a_second_identical_job_takes_a_copy(tmp_path, monkeypatch):
    monkeypatch.setenv(SHARE, str(tmp_path / "share"))
    cells = netlist(tmp_path / "cells.spice", "R1 a b 1k")
    first = write_job(tmp_path / "dc" / "char_p000_00", cells)
    second = write_job(tmp_path / "model" / "char_p000_00", cells)
    job = Job()
    status, cost = run_once(first, first / "level.sp", ARGV, job(first))
    assert (status, cost.cpu_s, cost.shared_from) == (0, 12.0, "")
    status, cost = run_once(second, second / "level.sp", ARGV, job(second))
    assert job.runs == 1
    assert status == 0 and cost.cpu_s == 0.0 and cost.shared_from == str(first)
    assert (second / "run.log").read_text() == "run 1 in char_p000_00\n"
    assert (second / "taps.txt").read_text() == "1 2 3\n"
    assert not (second / SOURCE).exists()
    assert (second / "level.sp").read_text() == (first / "level.sp").read_text()


def test_comment_lines_do_not_key_a_job(tmp_path):
    one = write_job(tmp_path / "one", netlist(tmp_path / "a.spice", "R1 a b 1k", "* bench dc"))
    two = write_job(tmp_path / "two", netlist(tmp_path / "b.spice", "R1 a b 1k", "* bench model"),
                    title="* another title")
    assert job_key(one / "level.sp", ARGV) == job_key(two / "level.sp", ARGV)


def test_included_content_keys_a_job(tmp_path, monkeypatch):
    monkeypatch.setenv(SHARE, str(tmp_path / "share"))
    first = write_job(tmp_path / "tt", netlist(tmp_path / "tt.spice", ".lib models.spice tt"))
    second = write_job(tmp_path / "ss", netlist(tmp_path / "ss.spice", ".lib models.spice ss"))
    job = Job()
    run_once(first, first / "level.sp", ARGV, job(first))
    _, cost = run_once(second, second / "level.sp", ARGV, job(second))
    assert job.runs == 2 and cost.shared_from == ""


def test_parameters_and_command_key_a_job(tmp_path):
    cells = netlist(tmp_path / "cells.spice", "R1 a b 1k")
    one = write_job(tmp_path / "one", cells, ".param vdiff = 0.1")
    two = write_job(tmp_path / "two", cells, ".param vdiff = 0.2")
    assert job_key(one / "level.sp", ARGV) != job_key(two / "level.sp", ARGV)
    assert job_key(one / "level.sp", ARGV) != job_key(one / "level.sp", ["ngspice", "level.sp"])


def test_a_failed_job_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv(SHARE, str(tmp_path / "share"))
    cells = netlist(tmp_path / "cells.spice", "R1 a b 1k")
    first = write_job(tmp_path / "first", cells)
    second = write_job(tmp_path / "second", cells)
    failing, passing = Job(status=1), Job()
    status, _ = run_once(first, first / "level.sp", ARGV, failing(first))
    assert status == 1
    status, cost = run_once(second, second / "level.sp", ARGV, passing(second))
    assert status == 0 and passing.runs == 1 and cost.shared_from == ""


def test_without_a_share_folder_every_job_runs(tmp_path, monkeypatch):
    monkeypatch.delenv(SHARE, raising=False)
    cells = netlist(tmp_path / "cells.spice", "R1 a b 1k")
    first = write_job(tmp_path / "first", cells)
    second = write_job(tmp_path / "second", cells)
    job = Job()
    run_once(first, first / "level.sp", ARGV, job(first))
    run_once(second, second / "level.sp", ARGV, job(second))
    assert job.runs == 2
    assert not (tmp_path / "share").exists()


# The second job arrives while the first runs, waits on the key, and copies.
def test_a_job_that_arrives_during_the_run_waits_and_copies(tmp_path, monkeypatch):
    monkeypatch.setenv(SHARE, str(tmp_path / "share"))
    cells = netlist(tmp_path / "cells.spice", "R1 a b 1k")
    first = write_job(tmp_path / "first", cells)
    second = write_job(tmp_path / "second", cells)
    running, release, results = threading.Event(), threading.Event(), {}
    job = Job()

    def slow_run():
        running.set()
        assert release.wait(10)
        return job(first)()

    thread = threading.Thread(target=lambda: results.setdefault("first", run_once(first, first / "level.sp",
                                                                                  ARGV, slow_run)))
    thread.start()
    assert running.wait(10)
    later = threading.Thread(target=lambda: results.setdefault("second", run_once(second, second / "level.sp",
                                                                                  ARGV, job(second))))
    later.start()
    release.set()
    thread.join(10)
    later.join(10)
    assert job.runs == 1
    assert results["second"][1].shared_from == str(first)


def test_a_deck_that_includes_itself_fails(tmp_path):
    deck = tmp_path / "level.sp"
    deck.write_text(f"* loop\n.include {deck}\n.end\n")
    with pytest.raises(ShareError, match="includes itself"):
        job_key(deck, ARGV)
