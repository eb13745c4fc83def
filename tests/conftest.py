import resource

import pytest


def driver_group(item):
    """xdist group of a test of test_driver.py, by corner and by the runs it reads.

    The transient fixtures and the DC figures are cached in the worker, so the
    tests that read one run or one corner's operating points share a group.
    Every group has run folders of its own.
    """
    params = getattr(item, "callspec", None)
    params = params.params if params else {}
    corner = params.get("corner")
    fixtures = set(item.fixturenames)
    if "held_runs" in fixtures:
        return f"test_driver_{corner}_held"
    if "setting16" in fixtures:
        return "test_driver_tt_setting16"
    if "setting0" in fixtures:
        return f"test_driver_{corner}_setting0"
    if corner is not None:
        temp = params.get("temp")
        return f"test_driver_{corner}_dc" if temp is None else f"test_driver_{corner}_{temp}_dc"
    if item.originalname == "test_segment_logic_power_tt":
        return "test_driver_power"
    return "test_driver"


# modules with the longest transistor runs, started first so that no long group is left for the end
FIRST = ("test_serializer", "test_driver", "test_clocks", "test_lane_deck", "test_rtl")


def module_name(item):
    return item.module.__name__.rsplit(".", 1)[-1]


def pytest_collection_modifyitems(items):
    # Tests of one module share run folders and module fixtures, so each module goes to
    # one xdist worker. The driver tests, the serializer runs and the IBIS edge runs are split
    # further, because they are the longest and each group has folders of its own.
    for item in items:
        module = module_name(item)
        group = module
        if module == "test_driver":
            group = driver_group(item)
        elif module == "test_serializer" and "run" in item.fixturenames:
            group = f"{module}_{item.callspec.params['run']}"
        elif module == "test_ibis" and item.originalname == "test_the_committed_file_holds_the_circuits_edges":
            group = f"{module}_{item.callspec.params['corner']}"
        item.add_marker(pytest.mark.xdist_group(group))

    # xdist hands out the groups in the order of their first test; the driver power run is
    # one long test in a group of its own, so it goes ahead of the other driver groups
    def rank(item):
        module = module_name(item)
        first = item.originalname == "test_segment_logic_power_tt"
        return (FIRST.index(module) if module in FIRST else len(FIRST), not first)
    items[:] = sorted(items, key=rank)


# CPU seconds of each test module, for doc/ci_time.rst: every phase of a test records the CPU
# of its worker and of the worker's finished simulator runs, and the controller adds them up
CPU_KEY = "cpu_s_"
MODULE_CPU = {}


def worker_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _timed(item, when):
    before = worker_cpu()
    yield
    item.user_properties.append((CPU_KEY + when, worker_cpu() - before))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    yield from _timed(item, "setup")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    yield from _timed(item, "call")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item):
    yield from _timed(item, "teardown")


def pytest_runtest_logreport(report):
    module = report.nodeid.split("::", 1)[0]
    for key, value in report.user_properties:
        if key == CPU_KEY + report.when:
            MODULE_CPU[module] = MODULE_CPU.get(module, 0.0) + value


def pytest_terminal_summary(terminalreporter):
    if not MODULE_CPU:
        return
    terminalreporter.section("CPU by test module")
    for module, seconds in sorted(MODULE_CPU.items(), key=lambda entry: -entry[1]):
        terminalreporter.write_line(f"{seconds:9.1f} s  {module}")
    terminalreporter.write_line(f"{sum(MODULE_CPU.values()):9.1f} s  all modules")


@pytest.fixture
def stopped_driver_decks(monkeypatch, tmp_path):
    """A tx_driver setup whose ngspice runs are recorded and stopped, and the list of their decks."""
    from sst_tx import drivestate
    decks = []

    def stop(text, folder, name):
        decks.append(text)
        raise drivestate.spice.SimulationError("stopped here")

    monkeypatch.setattr(drivestate.spice, "run", stop)
    setup = drivestate.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", [drivestate.DRIVER], 1.2, False)
    return setup, decks
