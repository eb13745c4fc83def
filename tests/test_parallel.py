import os
import subprocess
import sys

import pytest

from sst_tx import parallel, spice

# a child that spends about 0.4 CPU s, and one that spends almost none
BUSY = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
IDLE = [sys.executable, "-c", "import time; time.sleep(0.4)"]


def child(command, value):
    subprocess.run(command, check=True)
    return value


def failing(message, marker=None):
    if marker is not None:
        marker.write_text("ran")
    raise ValueError(message)


@pytest.mark.parametrize("order", [("busy", "idle"), ("idle", "busy")])
def test_each_task_gets_its_own_children_cpu(order, monkeypatch):
    monkeypatch.delenv("SST_TX_WORKERS", raising=False)
    commands = {"busy": BUSY, "idle": IDLE}
    results = parallel.run({label: (child, (commands[label], label), {}) for label in order})
    assert list(results) == list(order)
    assert results["busy"][0] == "busy" and results["idle"][0] == "idle"
    assert 0.3 < results["busy"][1] < 0.8
    assert results["idle"][1] < 0.15


def test_one_worker_runs_in_this_process(monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", "1")
    seen = []
    results = parallel.run({"a": (seen.append, ("a",), {}), "b": (child, (BUSY, 2), {})})
    assert seen == ["a"]
    assert results["b"][0] == 2
    assert 0.3 < results["b"][1] < 0.8


@pytest.mark.parametrize("workers", ["1", "4"])
def test_first_failure_in_order_is_raised_after_all_ran(workers, monkeypatch, tmp_path):
    monkeypatch.setenv("SST_TX_WORKERS", workers)
    marker = tmp_path / "second"
    tasks = {"first": (failing, ("first",), {}), "second": (failing, ("second", marker), {}),
             "third": (child, (IDLE, 3), {})}
    with pytest.raises(ValueError, match="^first$"):
        parallel.run(tasks)
    assert marker.read_text() == "ran"
    with pytest.raises(ValueError, match="^second$"):
        parallel.run({"second": tasks["second"], "first": tasks["first"]})


def test_no_tasks():
    assert parallel.run({}) == {}


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5"])
def test_bad_worker_count_fails(value, monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", value)
    with pytest.raises(parallel.TaskError):
        parallel.run({"a": (child, (IDLE, 1), {})})


def test_a_worker_that_dies_fails(monkeypatch):
    monkeypatch.delenv("SST_TX_WORKERS", raising=False)
    with pytest.raises(parallel.TaskError, match="exit code 3"):
        parallel.run({"ok": (child, (IDLE, 1), {}), "dies": (os._exit, (3,), {})})


def test_local_functions_run_in_workers(monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", "2")
    offset = 5
    results = parallel.run({label: (lambda x: x + offset, (label,), {}) for label in (1, 2, 3)})
    assert [results[label][0] for label in (1, 2, 3)] == [6, 7, 8]


def test_workers_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("SST_TX_WORKERS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert parallel.workers() == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    assert parallel.workers() == 1


def two_runs(value):
    spice.add_runs(2)
    return value


@pytest.mark.parametrize("workers", ["1", "3"])
def test_workers_runs_are_counted_in_the_bench(workers, monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", workers)
    before = spice.run_count()
    results = parallel.run({label: (two_runs, (label,), {}) for label in "abc"})
    assert [results[label][0] for label in "abc"] == list("abc")
    assert spice.run_count() - before == 6
