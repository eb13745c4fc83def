"""Independent block runs of one bench side by side, one forked worker process each."""

import multiprocessing
import os
import pickle
import sys
import traceback
from multiprocessing.connection import wait

from sst_tx import spice


class TaskError(RuntimeError):
    pass


# CPU seconds of this process's finished children
child_cpu = spice.child_cpu


def _call(function, args, kwargs):
    before, runs = child_cpu(), spice.run_count()
    result = function(*args, **kwargs)
    return result, child_cpu() - before, spice.run_count() - runs


def _worker(connection, function, args, kwargs):
    try:
        message = ("done", _call(function, args, kwargs))
    except BaseException as error:  # sent back whole, so the bench reports it as its own
        message = ("failed", error)
    sys.stdout.flush()
    sys.stderr.flush()
    try:
        connection.send(message)
    except (pickle.PicklingError, TypeError, AttributeError):
        text = "".join(traceback.format_exception_only(type(message[1]), message[1])).strip()
        connection.send(("failed", TaskError(text)))
    connection.close()


def cores():
    """Cores this process may run on, which under taskset or a CI slot is fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def workers():
    """Worker processes for a group of runs: SST_TX_WORKERS, else every core the process may use."""
    value = os.environ.get("SST_TX_WORKERS", "")
    if value == "":
        return cores()
    if not value.isdigit() or int(value) < 1:
        raise TaskError(f"SST_TX_WORKERS must be a whole number of at least 1, not {value!r}")
    return int(value)


def run(tasks):
    """Run {label: (function, args, kwargs)} at once and return {label: (result, child CPU seconds)}.

    Each task runs in a forked process, so the CPU seconds are those of its own ngspice and
    Icarus runs, and module state that a task changes stays in its process. With one worker
    the tasks run in turn in this process. Every task is run to its end, and the first
    failure in the order given is raised again after all.
    """
    limit = workers()
    if not tasks:
        return {}
    outcomes = {}

    # one worker: the tasks in turn, in this process
    if limit == 1:
        for label, (function, args, kwargs) in tasks.items():
            try:
                outcomes[label] = ("done", _call(function, tuple(args), dict(kwargs)))
            except Exception as error:  # raised again below, after every task has ended
                outcomes[label] = ("failed", error)
        return _results(tasks, outcomes)

    context = multiprocessing.get_context("fork")
    sys.stdout.flush()
    sys.stderr.flush()
    waiting = list(tasks.items())
    running = {}
    while waiting or running:
        while waiting and len(running) < limit:
            label, (function, args, kwargs) = waiting.pop(0)
            receiver, sender = context.Pipe(duplex=False)
            process = context.Process(target=_worker, args=(sender, function, tuple(args), dict(kwargs)))
            process.start()
            sender.close()
            running[receiver] = (label, process)
        for receiver in wait(list(running)):
            label, process = running.pop(receiver)
            try:
                outcomes[label] = receiver.recv()
            except EOFError:
                outcomes[label] = None
            except Exception as error:  # a result or error that does not unpickle
                outcomes[label] = ("failed", TaskError(f"{label}: result not read: {error}"))
            receiver.close()
            process.join()
            if outcomes[label] is None:
                outcomes[label] = ("failed", TaskError(f"{label}: worker ended with exit code {process.exitcode}"))
    return _results(tasks, outcomes, forked=True)


def _results(tasks, outcomes, forked=False):
    # a forked worker's ngspice runs are counted here, where the bench reports them
    if forked:
        done = [value for kind, value in outcomes.values() if kind == "done"]
        spice.add_runs(sum(value[2] for value in done))
    for label in tasks:
        kind, value = outcomes[label]
        if kind == "failed":
            raise value
    return {label: outcomes[label][1][:2] for label in tasks}
