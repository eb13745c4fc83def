"""Decision time of the comparators, on clock and latch waveforms with known delays."""

import sys
from pathlib import Path

import numpy as np
import pytest

from sst_tx import zcal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import zcal as bench  # noqa: E402

VDD = 1.2
PERIOD = 51.2e-9
STEP = 0.02e-9


def ramp(time, at, rising, edge=0.1e-9):
    """A rail-to-rail edge of the given length centred on at."""
    position = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (position if rising else 1 - position)


def waves(delays, count=6):
    """Clock high in the first half of each period from the second on, and an output that
    changes after edge k by delays[k] where that is not None."""
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    clock = np.zeros_like(time)
    for index in range(count):
        rise = (index + 1) * PERIOD
        clock = np.maximum(clock, np.minimum(ramp(time, rise, True), ramp(time, rise + PERIOD / 2, False)))
    output = np.zeros_like(time)
    level = 0
    for index, delay in enumerate(delays):
        if delay is None:
            continue
        at = (index + 1) * PERIOD + delay
        output = output + (ramp(time, at, True) if level == 0 else ramp(time, at, False) - VDD)
        level = 1 - level
    return time, clock, output


def test_known_delays():
    time, clock, output = waves([0.8e-9, None, 2.5e-9, None, 1.1e-9])
    delays = zcal.decision_times(time, clock, output, VDD)
    assert delays == pytest.approx([0.8e-9, 2.5e-9, 1.1e-9], abs=0.02e-9)


@pytest.mark.parametrize("order", [[0.6e-9, 3.0e-9], [3.0e-9, 0.6e-9]])
def test_longest_delay_in_either_order(order):
    delays = zcal.decision_times(*waves(order), VDD)
    assert max(delays) == pytest.approx(3.0e-9, abs=0.02e-9)
    assert min(delays) == pytest.approx(0.6e-9, abs=0.02e-9)


def test_delay_counts_from_the_rising_edge():
    # a change 0.5 ns after the falling edge is outside the decision and must be refused
    with pytest.raises(zcal.MeasureError):
        zcal.decision_times(*waves([PERIOD / 2 + 0.5e-9]), VDD)
    # the inverted clock makes every change fall in its low half
    time, clock, output = waves([0.8e-9, 1.5e-9])
    with pytest.raises(zcal.MeasureError):
        zcal.decision_times(time, VDD - clock, output, VDD)


def test_half_rail_threshold():
    # a 2 ns output edge is crossed at its middle only at vdd/2
    time, clock, _ = waves([])
    output = ramp(time, PERIOD + 1.5e-9, True, edge=2e-9)
    assert zcal.decision_times(time, clock, output, VDD) == pytest.approx([1.5e-9], abs=0.02e-9)


@pytest.mark.parametrize("change", ["short", "nan", "still", "backwards"])
def test_bad_waveforms_refused(change):
    time, clock, output = waves([0.8e-9, 1.2e-9])
    if change == "short":
        output = output[:-1]
    elif change == "nan":
        output[10] = np.nan
    elif change == "still":
        output = np.zeros_like(time)
    elif change == "backwards":
        time = time[::-1].copy()
    with pytest.raises(zcal.MeasureError):
        zcal.decision_times(time, clock, output, VDD)


def test_glitch_counts_until_it_recovers():
    # the latch goes through vdd/2 at 0.8 ns and is back at 1.2 ns, as seen near balance at slow
    time, clock, output = waves([None, 0.5e-9])
    output = output + ramp(time, PERIOD + 0.8e-9, True) - ramp(time, PERIOD + 1.2e-9, True)
    assert zcal.decision_times(time, clock, output, VDD) == pytest.approx([1.2e-9, 0.5e-9], abs=0.02e-9)


def test_bench_reads_both_latches(tmp_path):
    time, clock, fast = waves([0.7e-9, None, 0.9e-9])
    slow = waves([1.9e-9, 1.3e-9])[2]
    path = tmp_path / "timing.txt"
    np.savetxt(path, np.column_stack([time, clock, time, fast, time, slow]))
    found = bench.decision_delays(path, VDD)
    assert found["hi"] == pytest.approx([0.7e-9, 0.9e-9], abs=0.02e-9)
    assert found["lo"] == pytest.approx([1.9e-9, 1.3e-9], abs=0.02e-9)

    np.savetxt(path, np.column_stack([time, clock, time, fast]))
    with pytest.raises(bench.BenchError):
        bench.decision_delays(path, VDD)
    np.savetxt(path, np.column_stack([time, clock, time, np.zeros_like(time), time, slow]))
    with pytest.raises(bench.BenchError):
        bench.decision_delays(path, VDD)


def test_offset_deck_writes_the_timing_vectors():
    text = bench.offset_deck("slow", "header.spice", "netlist.spice", VDD, VDD,
                             ([0.0] * 4, [0.0] * 4), ([0.0] * 4, [0.0] * 4))
    assert "wrdata timing.txt v(comp_clk) v(xcal.xcomp.q_hi) v(xcal.xcomp.q_lo)" in text
