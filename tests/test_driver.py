"""Transistor-level checks of tx_driver and the measurements they use."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from sst_tx import balance, deemph, lines as segment_lines, serbench, spice, wave

sys.path.insert(0, str(spice.ROOT / "benches"))
import lane  # noqa: E402

ROOT = spice.ROOT
RUNS = spice.BUILD / "driver"
RESULTS = RUNS / "results.txt"
CELLS = ["tx_segctl", "tx_segdrv", "tx_predrv_trim", "tx_predrv_trim8", "tx_predrv_trim4",
         "tx_predrv_fixed", "tx_outstage", "tx_balance"]
PU_CODE = deemph.PU_CODE
PD_CODE = deemph.PD_CODE
UI = 400e-12
DATA_EDGE = 40e-12
LINE_WIRE = 5e-15
SEGMENTS = ("15", "8", "4", "2a", "2b", "1")
LEG_OHMS = {"15": 1600 / 15, "8": 200.0, "4": 400.0, "2a": 800.0, "2b": 800.0, "1": 1600.0}
OVERLAP_FRACTION = 0.1


# measurements

class MeasureError(ValueError):
    pass


def _windows(time, mask):
    edges = np.diff(mask.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if mask[0]:
        starts.insert(0, time[0])
    if mask[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def conduction_overlaps(time, paths, threshold, step=0.1e-12):
    """Windows in which two of a segment's paths conduct at once.

    paths maps a path name (pull-up, pull-down, shunt) to its current. A path
    conducts while its current exceeds threshold. Returns (first, second,
    start, width) for every window, on a uniform grid of step.
    """
    time = np.asarray(time, dtype=float)
    if threshold <= 0:
        raise MeasureError("threshold must be positive")
    if len(paths) < 2:
        raise MeasureError("need two or more paths")
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise monotonically")
    grid = np.arange(time[0], time[-1], step)
    on = {}
    for name, current in paths.items():
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasureError(f"path {name}: bad current record")
        on[name] = np.interp(grid, time, np.abs(current)) > threshold
    names = list(paths)
    found = []
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for start, end in _windows(grid, on[first] & on[second]):
                found.append((first, second, start, end - start))
    return sorted(found, key=lambda item: item[2])


def bit_levels(time, value, bits, first_edge, where=0.7):
    """Value sampled a fraction where of a UI into every bit from the first change.

    first_edge is the pad's crossing at the pattern's first change, taken as
    the start of that bit. Returns (index, transition, level) for every bit
    inside the record.
    """
    bits = list(bits)
    change = next((i for i in range(1, len(bits)) if bits[i] != bits[i - 1]), None)
    if change is None:
        raise MeasureError("pattern has no edge")
    out = []
    for index in range(change, len(bits)):
        at = first_edge + (index - change + where) * UI
        if at > time[-1]:
            break
        level = float(wave.sample(time, value, [at])[0])
        out.append((index, bits[index] != bits[index - 1], level))
    if not out:
        raise MeasureError("no bit inside the record")
    return out


def deemphasis_db(levels):
    """Non-transition against transition eye amplitude, in dB.

    levels as returned by bit_levels, from a differential waveform. Transition
    bits that follow a non-transition bit are used, so both kinds of bit start
    from settled levels.
    """
    trans = [lv for i, (index, t, lv) in enumerate(levels) if t and i and not levels[i - 1][1]]
    steady = [lv for index, t, lv in levels if not t]
    t_high = [lv for lv in trans if lv > 0]
    t_low = [lv for lv in trans if lv < 0]
    n_high = [lv for lv in steady if lv > 0]
    n_low = [lv for lv in steady if lv < 0]
    if not (t_high and t_low and n_high and n_low):
        raise MeasureError("need transition and non-transition bits of both signs")
    swing_t = np.mean(t_high) - np.mean(t_low)
    swing_n = np.mean(n_high) - np.mean(n_low)
    if swing_t <= 0 or swing_n <= 0:
        raise MeasureError("levels have the wrong sign")
    return 20 * math.log10(swing_n / swing_t)


def shunt_runs(bits):
    """Runs of non-transition bits after the pattern's first change, one-bit runs included."""
    bits = list(bits)
    change = next((i for i in range(1, len(bits)) if bits[i] != bits[i - 1]), None)
    if change is None:
        raise MeasureError("pattern has no edge")
    runs, inside = 0, False
    for index in range(change + 1, len(bits)):
        steady = bits[index] == bits[index - 1]
        runs += steady and not inside
        inside = steady
    return runs


def gate_pulses(time, value, level, direction):
    """Pulses of a gate net that pass level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("bad gate record")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise monotonically")
    return int(wave.crossings(time, value, level, direction).size)


def conduction_edges(time, current, threshold):
    """Turn-on and turn-off times of a path, where its current passes threshold either way."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if threshold <= 0:
        raise MeasureError("threshold must be positive")
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise monotonically")
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise MeasureError("bad current record")
    magnitude = np.abs(current)
    return wave.crossings(time, magnitude, threshold, +1), wave.crossings(time, magnitude, threshold, -1)


def leg_timing(time, paths, threshold, window=UI / 2):
    """Overlap, dead time and shunt delay of one leg from the currents of its paths.

    paths holds "pull-up" and "pull-down" and, for a leg that shunts, "shunt".
    A drive path's turn-off is a crossing when the other drive path turns on
    within window of it, and the gap to that turn-on, where positive, is dead
    time. A turn-off that the same path undoes within window is chatter about
    the threshold and is skipped. A turn-off that the shunt takes over, because
    it conducts already or starts before the other path, is no crossing. After
    a turn-off without a crossing the shunt must conduct. The shunt
    delay is its last turn-on less the drive's turn-off, negative where the
    shunt was on already, and infinite where it does not turn on within window.
    The shunt release is, for a drive turn-on that ends a shunt run, the shunt's
    turn-off less that turn-on, negative where the shunt let go first, and
    infinite where it still conducts a window later.
    """
    if set(paths) - {"pull-up", "pull-down", "shunt"} or not {"pull-up", "pull-down"} <= set(paths):
        raise MeasureError(f"paths must be pull-up, pull-down and an optional shunt, not {sorted(paths)}")
    edges = {name: conduction_edges(time, current, threshold) for name, current in paths.items()}
    drive = {name: paths[name] for name in ("pull-up", "pull-down")}
    overlaps = [width for _, _, _, width in conduction_overlaps(time, drive, threshold)]
    dead, delays, crossings = [], [], 0
    for name, other in (("pull-up", "pull-down"), ("pull-down", "pull-up")):
        for off in edges[name][1]:
            if np.any((edges[name][0] > off) & (edges[name][0] < off + window)):
                continue
            ons = edges[other][0]
            near = ons[np.abs(ons - off) < window]
            gap = near[np.argmin(np.abs(near - off))] - off if near.size else math.inf
            if "shunt" in paths:
                shunt_ons = edges["shunt"][0]
                if np.interp(off, time, np.abs(paths["shunt"])) > threshold:
                    before = shunt_ons[shunt_ons <= off]
                    delays.append(float((before[-1] if before.size else time[0]) - off))
                    continue
                after = shunt_ons[(shunt_ons > off) & (shunt_ons < off + min(window, max(gap, 0)))]
                if after.size:
                    delays.append(float(after[0] - off))
                    continue
            if near.size:
                crossings += 1
                if gap > 0:
                    dead.append(float(gap))
            elif "shunt" in paths:
                delays.append(math.inf)
    releases = []
    if "shunt" in paths:
        shunt_offs = edges["shunt"][1]
        for name in ("pull-up", "pull-down"):
            for on in edges[name][0]:
                if np.any((edges[name][1] > on) & (edges[name][1] < on + window)):
                    continue
                near = shunt_offs[np.abs(shunt_offs - on) < window]
                if near.size:
                    releases.append(float(near[np.argmin(np.abs(near - on))] - on))
                elif np.interp(on, time, np.abs(paths["shunt"])) > threshold:
                    releases.append(math.inf)
    return {"overlap": overlaps, "dead": dead, "shunt_delay": delays, "shunt_release": releases,
            "crossings": crossings}


def worst(values):
    return max(values, default=0.0)


def extreme(values):
    """The value furthest from zero, with its sign."""
    return max(values, key=abs, default=0.0)


def record(line):
    RUNS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS, "a") as handle:
        handle.write(line + "\n")
    print(line)


# measurement tests

def ramp(time, start, width, rising):
    x = np.clip((time - start) / width, 0, 1)
    return x if rising else 1 - x


def test_overlap_of_known_ramps():
    time = np.linspace(0, 1e-9, 2001)
    # pull-down falls 400 to 440 ps, pull-up rises 430 to 470 ps, 1 mA each
    pd = 1e-3 * ramp(time, 400e-12, 40e-12, False)
    pu = 1e-3 * ramp(time, 430e-12, 40e-12, True)
    found = conduction_overlaps(time, {"pu": pu, "pd": pd}, 0.1e-3)
    # pd above 0.1 mA until 436 ps, pu above from 434 ps
    assert len(found) == 1
    first, second, start, width = found[0]
    assert start == pytest.approx(434e-12, abs=0.2e-12)
    assert width == pytest.approx(2e-12, abs=0.2e-12)


def test_overlap_is_the_same_in_both_orders():
    time = np.linspace(0, 1e-9, 2001)
    a = 1e-3 * ramp(time, 400e-12, 40e-12, False)
    b = 1e-3 * ramp(time, 420e-12, 40e-12, True)
    one = conduction_overlaps(time, {"a": a, "b": b}, 0.1e-3)
    two = conduction_overlaps(time, {"b": b, "a": a}, 0.1e-3)
    assert one[0][3] == pytest.approx(two[0][3])
    assert one[0][3] == pytest.approx(12e-12, abs=0.3e-12)


def test_gap_gives_no_overlap_and_sign_is_ignored():
    time = np.linspace(0, 1e-9, 2001)
    pd = -1e-3 * ramp(time, 400e-12, 40e-12, False)
    pu = 1e-3 * ramp(time, 460e-12, 40e-12, True)
    sh = np.zeros_like(time)
    assert conduction_overlaps(time, {"pu": pu, "pd": pd, "sh": sh}, 0.1e-3) == []
    pu_early = 1e-3 * ramp(time, 380e-12, 40e-12, True)
    assert conduction_overlaps(time, {"pu": pu_early, "pd": pd}, 0.1e-3)


def test_dead_time_and_overlap_of_known_ramps():
    time = np.linspace(0, 1e-9, 4001)
    # 1 mA ramps of 20 ps against 0.1 mA: the pull-down stops at 418 ps, the pull-up starts at 432 ps
    pd = 1e-3 * ramp(time, 400e-12, 20e-12, False)
    pu = 1e-3 * ramp(time, 430e-12, 20e-12, True)
    found = leg_timing(time, {"pull-up": pu, "pull-down": pd}, 0.1e-3)
    assert found["crossings"] == 1 and found["overlap"] == [] and found["shunt_delay"] == []
    assert found["dead"] == [pytest.approx(14e-12, abs=0.3e-12)]
    # the same edges swapped over in time give overlap and no dead time
    pu = 1e-3 * ramp(time, 410e-12, 20e-12, True)
    found = leg_timing(time, {"pull-up": pu, "pull-down": pd}, 0.1e-3)
    assert found["dead"] == [] and found["crossings"] == 1
    assert found["overlap"] == [pytest.approx(6e-12, abs=0.3e-12)]
    # a pull-up that starts a UI later is no crossing
    pu = 1e-3 * ramp(time, 800e-12, 20e-12, True)
    assert leg_timing(time, {"pull-up": pu, "pull-down": pd}, 0.1e-3)["crossings"] == 0


def test_shunt_delay_of_known_ramps():
    time = np.linspace(0, 1e-9, 4001)
    pu = 1e-3 * ramp(time, 400e-12, 20e-12, False)
    pd = np.zeros_like(time)
    for start, delay in ((425e-12, 9e-12), (380e-12, -36e-12), (100e-12, -316e-12)):
        shunt = 1e-3 * ramp(time, start, 20e-12, True)
        found = leg_timing(time, {"pull-up": pu, "pull-down": pd, "shunt": shunt}, 0.1e-3)
        assert found["shunt_delay"] == [pytest.approx(delay, abs=0.3e-12)]
    # a pull-up that stops while its shunt conducts is no crossing with a pull-down 144 ps later
    late_pd = 1e-3 * ramp(time, 560e-12, 20e-12, True)
    shunt = 1e-3 * ramp(time, 300e-12, 20e-12, True)
    found = leg_timing(time, {"pull-up": pu, "pull-down": late_pd, "shunt": shunt}, 0.1e-3)
    assert found["dead"] == [] and found["crossings"] == 0
    assert found["shunt_delay"] == [pytest.approx(-116e-12, abs=0.3e-12)]
    # a pull-up that dips under the threshold and comes back before it stops counts from its last turn-off
    dip = 1e-3 * (ramp(time, 400e-12, 20e-12, False) + 0.3 * np.exp(-((time - 428e-12) / 4e-12) ** 2))
    stop = conduction_edges(time, dip, 0.1e-3)[1]
    assert stop.size == 2
    shunt = 1e-3 * ramp(time, 425e-12, 20e-12, True)
    found = leg_timing(time, {"pull-up": dip, "pull-down": pd, "shunt": shunt}, 0.1e-3)
    assert found["shunt_delay"] == [pytest.approx(427e-12 - stop[-1], abs=0.3e-12)]
    assert stop[-1] > 427e-12
    # a shunt that never turns on, or only a UI later, is an infinite delay
    for shunt in (np.zeros_like(time), 1e-3 * ramp(time, 820e-12, 20e-12, True)):
        found = leg_timing(time, {"pull-up": pu, "pull-down": pd, "shunt": shunt}, 0.1e-3)
        assert found["shunt_delay"] == [math.inf]


def test_shunt_release_of_known_ramps():
    time = np.linspace(0, 1e-9, 4001)
    # pull-up off at 218 ps, shunt on, pull-down on from a ramp that passes 0.1 mA at 602 ps
    pu = 1e-3 * ramp(time, 200e-12, 20e-12, False)
    pd = 1e-3 * ramp(time, 600e-12, 20e-12, True)
    for stop, release in ((590e-12, 6e-12), (550e-12, -34e-12), (620e-12, 36e-12)):
        shunt = np.minimum(1e-3 * ramp(time, 220e-12, 20e-12, True), 1e-3 * ramp(time, stop, 20e-12, False))
        found = leg_timing(time, {"pull-up": pu, "pull-down": pd, "shunt": shunt}, 0.1e-3)
        assert found["shunt_release"] == [pytest.approx(release, abs=0.3e-12)]
    # a shunt still on a window after the turn-on is an infinite release, no shunt gives none
    stuck = 1e-3 * ramp(time, 220e-12, 20e-12, True)
    assert leg_timing(time, {"pull-up": pu, "pull-down": pd, "shunt": stuck}, 0.1e-3)["shunt_release"] == [math.inf]
    assert leg_timing(time, {"pull-up": pu, "pull-down": pd}, 0.1e-3)["shunt_release"] == []


def synthetic_driver(time, gaps, delays, releases=None):
    """Finger currents of every leg of both pads at tt.

    Each leg's pull-down stops at 418 ps and its pull-up starts gaps[leg] later
    (2 ps unless given). A leg in delays stops its pull-up at 718 ps and its
    shunt starts delays[leg] later. Its shunt stops at 1018 ps, and its
    pull-down starts again releases[leg] before that (0 unless given), or not
    at all where releases[leg] is None.
    """
    releases = releases or {}
    vdd = spice.corners()["tt"]["vdd"]
    data = {"time": time}
    for seg in SEGMENTS:
        amplitude = 10 * OVERLAP_FRACTION * vdd / 4 / LEG_OHMS[seg]
        for pad in ("p", "n"):
            leg = f"{pad}{seg}"
            groups = finger_currents(pad, seg)
            for vectors in groups.values():
                for v in vectors:
                    data[v] = np.zeros_like(time)
            # 20 ps ramps pass a tenth of their height 2 ps after they start or before they end
            data[groups["pull-down"][0]] = amplitude * ramp(time, 400e-12, 20e-12, False)
            pull_up = amplitude * ramp(time, 416e-12 + gaps.get(leg, 2e-12), 20e-12, True)
            if leg in delays:
                pull_up = np.minimum(pull_up, amplitude * ramp(time, 700e-12, 20e-12, False))
                shunt = amplitude * ramp(time, 716e-12 + delays[leg], 20e-12, True)
                data[groups["shunt"][0]] = np.minimum(shunt, amplitude * ramp(time, 1000e-12, 20e-12, False))
                release = releases.get(leg, 0.0)
                if release is not None:
                    again = amplitude * ramp(time, 1016e-12 - release, 20e-12, True)
                    data[groups["pull-down"][0]] = np.maximum(data[groups["pull-down"][0]], again)
            data[groups["pull-up"][0]] = pull_up
    return data


def test_worst_leg_in_both_orders():
    time = np.linspace(0, 1.5e-9, 6001)
    tables = []
    for gaps, delays, releases in (({"p8": 12e-12, "n8": -4e-12}, {"p4": 15e-12, "n4": 5e-12},
                                    {"p4": -24e-12, "n4": 6e-12}),
                                   ({"p8": -4e-12, "n8": 12e-12}, {"p4": 5e-12, "n4": 15e-12},
                                    {"p4": 6e-12, "n4": -24e-12})):
        tables.append(driver_timing(synthetic_driver(time, gaps, delays, releases), "tt", {"4"}))
    one, two = tables
    assert one["p4"]["shunt_release"] == pytest.approx(-24e-12, abs=0.3e-12) == two["n4"]["shunt_release"]
    assert one["n4"]["shunt_release"] == pytest.approx(6e-12, abs=0.3e-12) == two["p4"]["shunt_release"]
    assert one["p8"]["shunt_release"] is None
    assert one["p8"]["dead"] == pytest.approx(12e-12, abs=0.3e-12) == two["n8"]["dead"]
    assert one["n8"]["overlap"] == pytest.approx(4e-12, abs=0.3e-12) == two["p8"]["overlap"]
    assert one["p15"]["dead"] == pytest.approx(2e-12, abs=0.3e-12)
    assert one["p4"]["shunt_delay"] == pytest.approx(15e-12, abs=0.3e-12) == two["n4"]["shunt_delay"]
    assert one["p8"]["shunt_delay"] is None
    for key in ("overlap", "dead"):
        assert max(v[key] for v in one.values()) == pytest.approx(max(v[key] for v in two.values()))
    merged = [merge_timing(one, two), merge_timing(two, one)]
    for table in merged:
        assert table["p8"]["dead"] == pytest.approx(12e-12, abs=0.3e-12)
        assert table["n8"]["dead"] == pytest.approx(12e-12, abs=0.3e-12)
        assert table["p4"]["shunt_delay"] == pytest.approx(15e-12, abs=0.3e-12)
        assert table["n4"]["shunt_delay"] == pytest.approx(15e-12, abs=0.3e-12)
        assert table["p4"]["shunt_release"] == pytest.approx(-24e-12, abs=0.3e-12)
        assert table["n4"]["shunt_release"] == pytest.approx(-24e-12, abs=0.3e-12)


def test_timing_refuses_bad_records():
    time = np.linspace(0, 1.5e-9, 6001)
    good = synthetic_driver(time, {}, {"p4": 5e-12, "n4": 5e-12})
    unreleased = synthetic_driver(time, {}, {"p4": 5e-12, "n4": 5e-12}, {"n4": None})
    assert driver_timing(good, "tt", {"4"})
    missing = dict(good)
    del missing[finger_currents("n", "2b")["pull-down"][0]]
    garbled = dict(good)
    garbled[finger_currents("p", "1")["pull-up"][0]] = good[finger_currents("p", "1")["pull-up"][0]] * np.nan
    short = dict(good)
    short[finger_currents("p", "15")["pull-up"][3]] = np.zeros(10)
    silent = dict(good)
    for v in finger_currents("n", "8")["pull-up"]:
        silent[v] = np.zeros_like(time)
    for data, shunting in ((missing, {"4"}), (garbled, {"4"}), (short, {"4"}), (silent, {"4"}), (good, {"15"}),
                           (good, {"8"}), (unreleased, {"4"})):
        with pytest.raises(MeasureError):
            driver_timing(data, "tt", shunting)
    with pytest.raises(MeasureError):
        leg_timing(time, {"pull-up": time, "shunt": time}, 0.1)
    with pytest.raises(MeasureError):
        leg_timing(time, {"pull-up": time, "pull-down": time}, 0)


def test_overlap_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    good = np.ones_like(time)
    with pytest.raises(MeasureError):
        conduction_overlaps(time, {"a": good, "b": good[:-1]}, 0.1)
    with pytest.raises(MeasureError):
        conduction_overlaps(time, {"a": good}, 0.1)
    with pytest.raises(MeasureError):
        conduction_overlaps(time, {"a": good, "b": good}, 0)
    with pytest.raises(MeasureError):
        conduction_overlaps(time[::-1], {"a": good, "b": good}, 0.1)
    with pytest.raises(MeasureError):
        conduction_overlaps(time, {"a": good, "b": good * np.nan}, 0.1)


def synthetic_pad(bits, high, low):
    """Differential pad waveform with full levels on transition bits."""
    time = np.arange(0, len(bits) * UI, 1e-12)
    value = np.zeros_like(time)
    for index, bit in enumerate(bits):
        transition = index == 0 or bit != bits[index - 1]
        level = high if transition else low
        sign = 1 if bit else -1
        value[(time >= index * UI) & (time < (index + 1) * UI)] = sign * level
    return time, value


def test_deemphasis_of_known_levels():
    bits = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0]
    time, value = synthetic_pad(bits, 0.6, 0.3)
    levels = bit_levels(time, value, bits, 4 * UI)
    assert deemphasis_db(levels) == pytest.approx(-6.0206, abs=1e-3)
    # swapped levels give the opposite sign, so a swap can't pass as de-emphasis
    time, value = synthetic_pad(bits, 0.3, 0.6)
    assert deemphasis_db(bit_levels(time, value, bits, 4 * UI)) == pytest.approx(6.0206, abs=1e-3)


def test_deemphasis_refuses_patterns_without_both_kinds():
    bits = [0, 1, 0, 1, 0, 1, 0, 1]
    time, value = synthetic_pad(bits, 0.6, 0.3)
    with pytest.raises(MeasureError):
        deemphasis_db(bit_levels(time, value, bits, 1 * UI))
    with pytest.raises(MeasureError):
        bit_levels(time, value, [1] * 8, 0)


def test_shunt_runs_count_one_bit_runs():
    assert shunt_runs([0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1]) == 3
    assert shunt_runs([1, 0, 1, 0]) == 0
    with pytest.raises(MeasureError):
        shunt_runs([1, 1, 1])


def test_gate_pulses_count_only_those_that_reach():
    time = np.linspace(0, 10e-9, 10001)
    heights = [1.2, 0.6, 1.2, 1.0, 1.2]
    value = sum(h * np.clip(1 - np.abs(time - (1 + 2 * k) * 1e-9) / 0.5e-9, 0, 1) for k, h in enumerate(heights))
    assert gate_pulses(time, value, 1.08, +1) == 3
    assert gate_pulses(time, 1.2 - value, 0.12, -1) == 3
    assert gate_pulses(time, value, 0.5, +1) == 5
    assert gate_pulses(time, value, 1.08, -1) == 3


def test_gate_pulses_refuse_bad_records():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        gate_pulses(time, np.full(11, np.nan), 0.6, +1)
    with pytest.raises(MeasureError):
        gate_pulses(time, np.zeros(10), 0.6, +1)
    with pytest.raises(MeasureError):
        gate_pulses(time[::-1], np.zeros(11), 0.6, +1)
    with pytest.raises(MeasureError):
        gate_pulses(time, np.zeros(11), 0.6, 0)


# transient benches

def header_at(corner, folder, temp=None):
    """The corner's header, or the same corner at another temperature."""
    if temp is None:
        return spice.header_file(corner, folder)
    if os.environ.get("SIGNOFF_HEADER"):
        raise MeasureError("signoff fixes the corner, so no temperature point can be set")
    text = spice.header(corner)
    line = f".temp {spice.corners()[corner]['temp']}"
    if line not in text:
        raise MeasureError(f"no {line!r} in the {corner} header")
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(line, f".temp {temp}"))
    return path


def driver_lines(vdd, setting, ground, load="channel", load_ohms=100):
    """tx_driver at a setting's static pins, on the fixed codes, with its pads loaded."""
    lines = []
    for pin, level in deemph.enables(setting, PU_CODE, PD_CODE).items():
        lines.append(f"v{pin} {pin} 0 {vdd * level}")
    for bit in range(6):
        lines.append(f"vpu{bit} pu{bit} 0 {vdd if (PU_CODE >> bit) & 1 else 0}")
        lines.append(f"vpd{bit} pd{bit} 0 {vdd if (PD_CODE >> bit) & 1 else 0}")
    lines.append(f"ven drv_en 0 {vdd}")
    for pin, level in balance.levels(balance.code(setting, deemph.track(PU_CODE, PD_CODE))).items():
        lines.append(f"v{pin} {pin} 0 {vdd * level}")
    ports = (list(segment_lines.DRIVER_LINES) + ["drv_en"] + list(deemph.ENABLE_PINS) +
             [f"pu{b}" for b in range(6)] + [f"pd{b}" for b in range(6)] + list(balance.PINS) +
             ["txp", "txn", "vdd_seg", "vdd", "vddtx", ground])
    lines.append("xdrv " + " ".join(ports) + " tx_driver")
    lines += ["cpadp txp 0 200f", "cpadn txn 0 200f"]
    if load == "diff":
        lines.append(f"rdiff txp txn {load_ohms}")
    else:
        lines += ["vterm vterm 0 {vdd/2}", "rtp txp vterm 50", "rtn txn vterm 50"]
    return lines


def driver_deck(corner, folder, setting, data, analysis, load="channel", temp=None, load_ohms=100):
    """tx_driver with its eight lines and its class line driven through kit inverters, and the pads' load.

    data is a bit list for a transient, a single 0 or 1 for a DC point on a
    non-transition bit, or a (dm, dp) pair, the bit dm after the bit dp. The
    channel load is 200 fF and 50 ohm per pad to a centre tap that the bench
    holds at vdd/2, which gives the differential signal the 100 ohm receiver
    and keeps the pads at their mission levels. load="diff" puts load_ohms
    between the pads instead.
    """
    vdd = spice.corners()[corner]["vdd"]
    header = header_at(corner, folder, temp)
    cells = spice.netlist_file(CELLS, folder)
    lines = [f"tx_driver bench, {corner}, setting {setting}",
             f".include {header}", f".include {spice.STDCELLS}", f".include {cells}",
             f".include {ROOT / 'spice' / 'tx_driver.spice'}",
             "vseg vdd_seg 0 {vdd}", "vdd vdd 0 {vdd}", "vddtx vddtx 0 {vdd}"]
    if isinstance(data, (int, tuple)):
        bit, previous = (data, data) if isinstance(data, int) else data
        levels = segment_lines.levels(bit, previous)
        levels.update(segment_lines.class_levels(bit, previous, previous))
        sources = {name: f"{vdd * levels[name]:.6g}" for name in segment_lines.DRIVER_LINES}
    else:
        sources = segment_lines.bit_sources(list(data), vdd, UI, DATA_EDGE)
    # 5 fF of route on each line, as tx_top has between tx_ser8 and tx_driver
    lines += segment_lines.drivers(sources, "vdd", "0", wire=LINE_WIRE)
    lines += driver_lines(vdd, setting, "0", load, load_ohms)
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += list(analysis)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def finger_currents(pad, seg):
    prefix = f"@n.xdrv.xout.xm{pad}{seg}"
    if seg in ("15", "8", "4"):
        pmos = [f"{prefix}ub.nsg13_lv_pmos[ids]"] + [f"{prefix}u{k}.nsg13_lv_pmos[ids]" for k in range(6)]
        nmos = [f"{prefix}db.nsg13_lv_nmos[ids]"] + [f"{prefix}d{k}.nsg13_lv_nmos[ids]" for k in range(6)]
    else:
        pmos, nmos = [f"{prefix}u.nsg13_lv_pmos[ids]"], [f"{prefix}d.nsg13_lv_nmos[ids]"]
    shunt = []
    if seg != "15":
        shunt = [f"{prefix}sn.nsg13_lv_nmos[ids]", f"{prefix}sp.nsg13_lv_pmos[ids]"]
    return {"pull-up": pmos, "pull-down": nmos, "shunt": shunt}


def transient(corner, setting, bits, name, extra=()):
    folder = RUNS / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    vectors = ["v(txp)", "v(txn)", "i(vddtx)", "i(vdd)"] + list(extra)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    analysis = [f"save {' '.join(vectors)}", f"tran 10p {len(bits) * UI:.4e}",
                f"wrdata {waves} {' '.join(vectors)}"]
    spice.run(driver_deck(corner, folder, setting, bits, analysis), folder, "tran")
    return wave.load(waves)


def first_pad_edge(data):
    """Zero crossing of the differential pad signal at the pattern's first edge."""
    diff = data["v(txp)"] - data["v(txn)"]
    found = wave.crossings(data["time"], diff, 0.0)
    if found.size == 0:
        raise MeasureError("pads never cross")
    return found[0]


# the pattern runs four bits each way, then isolated bits
PATTERN = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0]


@pytest.fixture(scope="module")
def setting16():
    runs = {}

    def get(corner):
        if corner not in runs:
            currents = [c for pad in ("p", "n") for group in finger_currents(pad, "8").values() for c in group]
            runs[corner] = transient(corner, 16, PATTERN, "setting16", currents)
        return runs[corner]
    return get


def leg_paths(data, pad, seg, shunts):
    groups = finger_currents(pad, seg)
    missing = [v for vectors in groups.values() for v in vectors if v not in data]
    if missing:
        raise MeasureError(f"no record of {missing[0]}")
    bad = [v for vectors in groups.values() for v in vectors
           if np.shape(data[v]) != np.shape(data["time"]) or not np.all(np.isfinite(data[v]))]
    if bad:
        raise MeasureError(f"bad record of {bad[0]}")
    names = ("pull-up", "pull-down", "shunt") if shunts else ("pull-up", "pull-down")
    return {name: sum(np.abs(data[v]) for v in groups[name]) for name in names}


def driver_timing(data, corner, shunting):
    """Worst overlap, dead time and shunt delay of every leg of both pads, keyed like p8.

    A path conducts while it carries more than 10% of its leg's mission
    current, vdd/4 over the leg's resistance. shunting names the segments
    whose shunt is enabled; the others get no shunt delay.
    """
    vdd = spice.corners()[corner]["vdd"]
    table = {}
    for seg in SEGMENTS:
        threshold = OVERLAP_FRACTION * vdd / 4 / LEG_OHMS[seg]
        for pad in ("p", "n"):
            timing = leg_timing(data["time"], leg_paths(data, pad, seg, seg in shunting), threshold)
            if not timing["crossings"]:
                raise MeasureError(f"{pad}{seg}: its pull-up and pull-down never cross")
            if seg in shunting and not timing["shunt_delay"]:
                raise MeasureError(f"{pad}{seg}: no drive turn-off into a shunt")
            if seg in shunting and not timing["shunt_release"]:
                raise MeasureError(f"{pad}{seg}: no drive turn-on out of a shunt")
            table[f"{pad}{seg}"] = {
                "overlap": worst(timing["overlap"]), "dead": worst(timing["dead"]),
                "shunt_delay": extreme(timing["shunt_delay"]) if seg in shunting else None,
                "shunt_release": extreme(timing["shunt_release"]) if seg in shunting else None}
    return table


def merge_timing(first, second):
    """Leg by leg, the worse of two timing tables."""
    merged = {}
    for leg in set(first) | set(second):
        a, b = first.get(leg), second.get(leg)
        if a is None or b is None:
            merged[leg] = dict(a or b)
            continue
        merged[leg] = {"overlap": max(a["overlap"], b["overlap"]), "dead": max(a["dead"], b["dead"])}
        for key in ("shunt_delay", "shunt_release"):
            values = [v for v in (a[key], b[key]) if v is not None]
            merged[leg][key] = extreme(values) if values else None
    return merged


# Setting 16 shunts s8 and s4 and splits s2a against s2b, setting 15 shunts s8, s4, s2a and s1.
# s2b shunts in no row of the decode table.
TIMING_SETTINGS = (16, 15)


def shunting_segments(setting):
    enables = deemph.enables(setting, PU_CODE, PD_CODE)
    return [seg for seg in SEGMENTS[1:] if enables[f"s{seg}_shunt"]]


def shunt_gate_nets(setting):
    return [f"v(xdrv.{pad}{seg}_{gate})" for pad in ("p", "n") for seg in shunting_segments(setting)
            for gate in ("sn", "sp")]


@pytest.fixture(scope="module")
def held_runs():
    """SHORT_RUNS_HELD at a corner and setting, with every finger current and the shunt gates.

    The timing tests and the shunt gate test read the same setting 16 run, so
    it is simulated once with the vectors of both.
    """
    runs = {}

    def get(corner, setting):
        if (corner, setting) not in runs:
            currents = [c for pad in ("p", "n") for seg in SEGMENTS
                        for group in finger_currents(pad, seg).values() for c in group]
            runs[corner, setting] = transient(corner, setting, SHORT_RUNS_HELD, f"edges{setting}",
                                              currents + shunt_gate_nets(setting))
        return runs[corner, setting]
    return get


@pytest.fixture(scope="module")
def edge_timing(held_runs):
    tables = {}

    def get(corner):
        if corner not in tables:
            table = {}
            for setting in TIMING_SETTINGS:
                data = held_runs(corner, setting)
                table = merge_timing(table, driver_timing(data, corner, set(shunting_segments(setting))))
            tables[corner] = table
        return tables[corner]
    return get


def timing_line(table, key):
    legs = sorted(leg for leg in table if table[leg][key] is not None)
    return ", ".join(f"{leg} {table[leg][key] * 1e12:.1f}" for leg in legs)


# On the inverter pre-drivers a leg's crossing moves by 16 to 24 ps from fast to slow at one
# sizing, against the 20 ps between the two limits, so the legs with the widest spread stay
# listed where they miss (Design failures, Pre-driver crossings spread over the corners).
TIMING_MISS = "crossing spread over the corners on the inverter pre-drivers"
OVERLAP_CORNERS = [
    "tt",
    "slow",
    pytest.param("fast", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        f"overlap p2a and n2b 7.6, p2b 7.2 ps at fast, in the split pair of setting 16 "
        f"({TIMING_MISS})"))),
]
DEAD_TIME_CORNERS = [
    "tt",
    pytest.param("slow", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        f"dead time p1 and n1 17.8, p4 and n4 16.3 ps at slow ({TIMING_MISS})"))),
    "fast",
]


@pytest.mark.parametrize("corner", OVERLAP_CORNERS)
def test_break_before_make(edge_timing, corner):
    """Pull-up and pull-down of every leg of both pads overlap by at most 5 ps.

    A drive path that overlaps its own shunt only drives the decoupled vmid,
    so that pair is not counted.
    """
    table = edge_timing(corner)
    record(f"overlap {corner} settings 16 and 15 (ps): {timing_line(table, 'overlap')}")
    assert len(table) == 2 * len(SEGMENTS)
    assert max(leg["overlap"] for leg in table.values()) <= 5e-12


@pytest.mark.parametrize("corner", DEAD_TIME_CORNERS)
def test_dead_time(edge_timing, corner):
    """Both drive paths of a leg are off for at most 15 ps at any crossing."""
    table = edge_timing(corner)
    record(f"dead time {corner} settings 16 and 15 (ps): {timing_line(table, 'dead')}")
    assert len(table) == 2 * len(SEGMENTS)
    assert max(leg["dead"] for leg in table.values()) <= 15e-12


# At slow the shunt gates sit near vdd/2 with little drive, so a shunt's conduction starts and ends
# at other points of its gate edge than at tt and fast (Design failures, Shunt edges at slow).
SHUNT_SLOW_MISS = {
    "shunt_delay": "shunt delay s1 -33.6, s2a -33.5, s4 -23.7 ps at slow, the shunt on ahead of its leg's turn-off",
    "shunt_release": ("shunt release s4 -35.6, s8 -26.2, s2a -23.5, s1 -23.0 ps at slow, the shunt off ahead of "
                      "its leg's turn-on"),
}
SHUNT_EDGES = [
    pytest.param(key, corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=SHUNT_SLOW_MISS[key])
                 if corner == "slow" else ())
    for key in ("shunt_delay", "shunt_release") for corner in ("tt", "slow", "fast")
]


@pytest.mark.parametrize("key,corner", SHUNT_EDGES)
def test_shunt_edges(edge_timing, key, corner):
    """Every shunt starts within 20 ps of its leg's drive device stopping (shunt_delay) and stops
    within 20 ps of its leg's drive device starting (shunt_release), either side."""
    table = edge_timing(corner)
    record(f"{key.replace('_', ' ')} {corner} settings 16 and 15 (ps): {timing_line(table, key)}")
    shunted = {leg[1:] for leg, timing in table.items() if timing[key] is not None}
    assert shunted == {"8", "4", "2a", "1"}
    assert max(abs(leg[key]) for leg in table.values() if leg[key] is not None) <= 20e-12


def test_deemphasis_setting16_tt(setting16):
    data = setting16("tt")
    diff = data["v(txp)"] - data["v(txn)"]
    edge = first_pad_edge(data)
    levels = bit_levels(data["time"], diff, PATTERN, edge)
    db = deemphasis_db(levels)
    highs = [lv for _, t, lv in levels if not t and lv > 0]
    lows = [lv for _, t, lv in levels if not t and lv < 0]
    record(f"deemphasis tt setting 16 {db:.2f} dB, non-transition levels "
           f"{np.mean(highs) * 1e3:.0f} / {np.mean(lows) * 1e3:.0f} mV")
    assert abs(db - deemph.nominal_db(16)) <= 0.5


# one-bit runs of non-transition bits between transitions, and longer ones
SHORT_RUNS = [0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0]
# The pads lag the lines by 0.4 to 0.8 ns. The last bit is held for three more UI, which brings
# the last one-bit run into the record at every corner and adds one long run. Records of six held
# UI cut after two read the same figures at every corner, and cut after one they miss the long
# run's shunt gate pulses.
SHORT_RUNS_HELD = SHORT_RUNS + [SHORT_RUNS[-1]] * 3


SHORT_RUN_CORNERS = ["tt", "slow", "fast"]


@pytest.mark.parametrize("corner", SHORT_RUN_CORNERS)
def test_shunt_gate_on_every_run(held_runs, corner):
    """Both gates of every shunting leg reach their rail on each non-transition run, setting 16.

    A one-bit run gives the shunt chain a single UI, so a slow turn-on edge
    leaves the leg half on (only its NMOS or only its PMOS), which the held
    states of the de-emphasis bench never show.
    """
    vdd = spice.corners()[corner]["vdd"]
    shunting = shunting_segments(16)
    gates = shunt_gate_nets(16)
    data = held_runs(corner, 16)
    expected = shunt_runs(SHORT_RUNS_HELD)
    counts = {}
    for name in gates:
        if name.endswith("sn)"):
            counts[name] = gate_pulses(data["time"], data[name], 0.9 * vdd, +1)
        else:
            counts[name] = gate_pulses(data["time"], data[name], 0.1 * vdd, -1)
    record(f"shunt gates {corner} setting 16, {expected} runs: " +
           ", ".join(f"{name[7:-1]} {count}" for name, count in counts.items()))
    assert shunting
    assert all(count == expected for count in counts.values())


@pytest.fixture(scope="module")
def setting0():
    runs = {}

    def get(corner):
        if corner not in runs:
            runs[corner] = transient(corner, 0, PATTERN, "setting0")
        return runs[corner]
    return get


# The stagger is a delay of s15's inverters, which moves with the corner as the edges do, 2.0 times
# from fast to slow against the window's 1.33, so one sizing can't hold all three corners in it.
EDGE_CORNERS = [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "tt pad edge 54.3 ps, under 60 ps: a longer s15 stagger gave data-dependent jitter at slow"))),
    "slow",
    pytest.param("fast", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason="fast pad edge 38.2 ps, under 60 ps")),
]


@pytest.mark.parametrize("corner", EDGE_CORNERS)
def test_edge(setting0, corner):
    """Pad edge at setting 0, 20 to 80% of the settled levels, both directions."""
    data = setting0(corner)
    time = data["time"]
    diff = data["v(txp)"] - data["v(txn)"]
    edge = first_pad_edge(data)
    levels = bit_levels(time, diff, PATTERN, edge)
    high = np.mean([lv for _, t, lv in levels if not t and lv > 0])
    low = np.mean([lv for _, t, lv in levels if not t and lv < 0])
    # edges that leave a settled level, both directions
    change = PATTERN.index(1)
    settled = [i for i in range(2, len(PATTERN))
               if PATTERN[i] != PATTERN[i - 1] and PATTERN[i - 1] == PATTERN[i - 2]]
    times = [wave.edge_time(time, diff, low, high, edge + (i - change - 0.5) * UI) for i in settled]
    record(f"edge {corner} setting 0 20-80% {min(times) * 1e12:.1f} to {max(times) * 1e12:.1f} ps "
           f"over {len(times)} edges, swing {(high - low) * 1e3:.0f} mVppd")
    assert len(times) == 3
    assert 60e-12 <= min(times) and max(times) <= 80e-12


# line skew behind tx_ser8

# Word k is sent at SKEW_SETTINGS[k], and the setting changes in bits 6 and 7 of the word
# before, which the skew reading skips.
SKEW_SETTINGS = (1, 8, 16)
# 0x49 sends 1 0 0 1 0 0 1 0 after the reset's zeros, so every line rises and falls twice at
# the seven boundaries of each word's first six UIs, at even and odd boundaries. In words 1
# and 2 trans is high from the word before into bit 1, so its second rise is the boundary after bit 5.
SKEW_WORDS = [0x49, 0x49, 0x49]
SKEW_BITS = serbench.word_bits(SKEW_WORDS)[:6]
SKEW_RELEASE = 1.25e-9
SKEW_STOP = 12.8e-9 + (len(SKEW_WORDS) - 1) * serbench.WORD
SKEW_LIMIT = 5e-12
# Against a 5 ps step, a 15 ps step moved no spread by more than 0.32 ps at tt, slow and fast,
# and took 0.42 times the CPU. A 10 ps step moved them by up to 0.16 ps at 0.64 times the CPU,
# a 20 ps step by up to 0.41 ps.
SKEW_STEP = 15e-12
# Word 0's first UI starts 9.91 ns (fast) to 10.06 ns (slow) into the run. Each setting change
# is centred 7 UI after a word's start, so it lies inside bits 6 and 7 at every corner.
SKEW_WORD0 = 9.98e-9
SKEW_CHANGES = [SKEW_WORD0 + (8 * word - 1) * UI for word in range(1, len(SKEW_SETTINGS))]
PIN_EDGE = 100e-12


def setting_pins(setting):
    """Levels of the enables and tx_balance pins at a setting, as driver_lines sets them."""
    pins = dict(deemph.enables(setting, PU_CODE, PD_CODE))
    pins.update(balance.levels(balance.code(setting, deemph.track(PU_CODE, PD_CODE))))
    return pins


def stepped_pins(vdd, settings, changes, edge=PIN_EDGE):
    """PWL of every enable and tx_balance pin, at settings[0] from t=0 and at settings[k] from changes[k-1].

    Each change is a linear ramp of edge, centred on its time.
    """
    if len(changes) != len(settings) - 1:
        raise MeasureError(f"{len(settings)} settings need {len(settings) - 1} changes, not {len(changes)}")
    if any(later - earlier <= edge for earlier, later in zip([-edge / 2] + list(changes), changes)):
        raise MeasureError("changes must be positive and further apart than one edge")
    levels = [setting_pins(setting) for setting in settings]
    sources = {}
    for pin, level in levels[0].items():
        points = [(0.0, level)]
        for at, pins in zip(changes, levels[1:]):
            points += [(at - edge / 2, points[-1][1]), (at + edge / 2, pins[pin])]
        sources[pin] = "pwl(" + " ".join(f"{t:.5e} {vdd * v:.4g}" for t, v in points) + ")"
    return sources


def stepped_lines(vdd, settings, changes, ground):
    """driver_lines at settings[0], with its enable and tx_balance sources stepping through settings."""
    sources = stepped_pins(vdd, settings, changes)
    lines = []
    for line in driver_lines(vdd, settings[0], ground):
        name = line.split()[0]
        pin = name[1:]
        if name.startswith("v") and pin in sources:
            line = f"{name} {pin} 0 {sources.pop(pin)}"
        lines.append(line)
    if sources:
        raise MeasureError(f"driver lines hold no source of {sorted(sources)}")
    return lines


def skew_load(vdd):
    """tx_driver's input stage on tx_ser8's lines, stepping through SKEW_SETTINGS, with tx_top's
    route on each line.

    The lines drive only the elements of tx_driver that touch them: each segment control's line
    inverters, tx_balance and the driver's own line wires, placed as the lane's front run places
    them. The pre-drivers and the output stage sit behind those inverters and do not load the
    lines, so they are left out, which takes about a third off the run.
    """
    driver = ROOT / "spice" / "tx_driver.spice"
    ports, _ = lane.subckt_body(driver, "tx_driver")
    lines = [f"* tx_driver's input stage at settings {', '.join(map(str, SKEW_SETTINGS))}",
             ".option klu", f"vseg vdd_seg 0 {vdd}", f"vdd vdd 0 {vdd}", f"vddtx vddtx 0 {vdd}"]
    lines += [f"cw_{name} {name} vss {LINE_WIRE:.4g}" for name in segment_lines.DRIVER_LINES]
    # the enable, code and tx_balance sources of the whole driver's bench, without the driver
    # and its pads
    lines += [line for line in stepped_lines(vdd, SKEW_SETTINGS, SKEW_CHANGES, "vss")
              if line.split()[0].lower().startswith("v") and line.split()[0].lower() != "vterm"]
    lines += lane.input_stage([driver], {port: port for port in ports})
    return "\n".join(lines) + "\n"


def skew_run(corner):
    vdd = spice.corners()[corner]["vdd"]
    folder = RUNS / f"skew_{corner}"
    return serbench.simulate(corner, folder, [SKEW_RELEASE], SKEW_STOP, words=SKEW_WORDS, step=SKEW_STEP,
                             load=skew_load(vdd), cells=CELLS)


def skew_grid(waves):
    """The UI grid of data and the index of word 0's first UI on it.

    The lines carry a pulse from the serializer's start-up state before the
    reset's zeros, so word 0 is found on data as the first bits after four zeros.
    """
    time, vdd = waves["time"], waves["vdd"]
    begin = wave.crossings(time, waves["v(clk_ser)"], vdd / 2, +1)[1]
    ck_rise = wave.crossings(time, waves["v(ck)"], vdd / 2, +1)
    ck_fall = wave.crossings(time, waves["v(ck)"], vdd / 2, -1)
    data = wave.crossings(time, waves["v(data)"], vdd / 2)
    starts, _ = serbench.ui_boundaries(ck_rise[ck_rise > begin], ck_fall[ck_fall > begin], data[data > begin])
    # a boundary half a UI inside the record holds every crossing that line_skew would take
    starts = starts[starts + UI / 2 < time[-1]]
    levels, _ = serbench.ui_levels(time, waves["v(data)"], starts, vdd, fractions=(0.5,), margin=0.0)
    first = serbench.find_sequence(levels[:, 0], [0] * 4 + SKEW_BITS) + 4
    return starts, first


def word_index(starts, first, word, changes=SKEW_CHANGES, edge=PIN_EDGE):
    """Index of a word's first UI, 8 UI a word after word 0's.

    The word's six UIs and the boundary after them must lie inside the grid,
    and the setting change ahead of it inside the two UIs before it, bits 6
    and 7 of the word before.
    """
    index = first + 8 * word
    if word < 0 or index + len(SKEW_BITS) >= len(starts):
        raise MeasureError(f"word {word} is not inside the record")
    if word:
        at = changes[word - 1]
        if not starts[index - 2] < at - edge / 2 < at + edge / 2 < starts[index]:
            raise MeasureError(f"setting change at {at:.4e} s is outside bits 6 and 7 of word {word - 1}, "
                               f"{starts[index - 2]:.4e} to {starts[index]:.4e} s")
    return index


def line_crossings(waves, starts, index):
    """Every line's mid-rail crossings, rising and falling, at the seven boundaries of the six UIs from index."""
    time, vdd = waves["time"], waves["vdd"]
    begin, end = starts[index] - UI / 2, starts[index + len(SKEW_BITS)] + UI / 2
    crossings = {}
    for name in segment_lines.LINES:
        found = [wave.crossings(time, waves[f"v({name})"], vdd / 2, sign) for sign in (+1, -1)]
        crossings[name] = tuple(times[(times > begin) & (times < end)] for times in found)
    return crossings


def line_misses(waves, starts, index, word):
    """UIs of a word's first six bits in which a line misses its function, read at mid-rail."""
    time, vdd = waves["time"], waves["vdd"]
    compared = starts[index:index + len(SKEW_BITS)]
    # the reset's zeros go ahead of word 0
    stream = [0, 0] + serbench.word_bits(SKEW_WORDS)
    start = 2 + 8 * word
    expected = segment_lines.sequences(stream[start:start + len(SKEW_BITS)], previous=stream[start - 1],
                                       before=stream[start - 2])
    found = {name: serbench.ui_levels(time, waves[f"v({name})"], compared, vdd, margin=0.0)[0]
             for name in segment_lines.LINES}
    missed = serbench.line_mismatches(found, {name: expected[name] for name in segment_lines.LINES})
    return {name: ui for name, ui in missed.items() if ui}


def pwl_points(text):
    numbers = [float(v) for v in text.removeprefix("pwl(").removesuffix(")").split()]
    return numbers[0::2], numbers[1::2]


def test_stepped_pins_hold_each_setting_between_changes():
    vdd = 1.2
    settings, changes = (1, 8, 16), [3e-9, 6e-9]
    sources = stepped_pins(vdd, settings, changes)
    assert set(sources) == set(deemph.ENABLE_PINS) | set(balance.PINS)
    moved = set()
    for pin, text in sources.items():
        times, values = pwl_points(text)
        for at, setting in zip((1e-9, 4.5e-9, 9e-9), settings):
            assert np.interp(at, times, values) == pytest.approx(vdd * setting_pins(setting)[pin])
        # half way through each 100 ps edge
        for at, before, after in zip(changes, settings, settings[1:]):
            middle = vdd * (setting_pins(before)[pin] + setting_pins(after)[pin]) / 2
            assert np.interp(at, times, values) == pytest.approx(middle)
            assert np.interp(at - 50e-12, times, values) == pytest.approx(vdd * setting_pins(before)[pin])
            assert np.interp(at + 50e-12, times, values) == pytest.approx(vdd * setting_pins(after)[pin])
            if setting_pins(before)[pin] != setting_pins(after)[pin]:
                moved.add(pin)
    # the balance codes of settings 1, 8 and 16 differ, so some tx_balance pins step too
    assert {"s1_shunt", "s4_shunt", "s8_shunt"} <= moved and moved & set(balance.PINS)

    # the deck is driver_lines at the first setting, but for the stepped sources
    fixed = driver_lines(vdd, 1, "vss")
    stepped = stepped_lines(vdd, settings, changes, "vss")
    assert len(stepped) == len(fixed)
    changed = [(a, b) for a, b in zip(fixed, stepped) if a != b]
    assert len(changed) == len(sources)
    for a, b in changed:
        name, pin, ground, value = b.split(" ", 3)
        assert a.split()[:3] == [name, pin, ground] and value == sources[pin]


def test_stepped_pins_refuse_bad_changes():
    for changes in ([3e-9], [3e-9, 6e-9, 9e-9], [6e-9, 3e-9], [3e-9, 3.05e-9], [0.0, 3e-9]):
        with pytest.raises(MeasureError):
            stepped_pins(1.2, (1, 8, 16), changes)


def synthetic_lines(offsets, skipped=20e-12, lead=6, edge=20e-12):
    """Lines of SKEW_WORDS after lead zeros, one bit a UI from t=0, on a grid of those UIs.

    A line crosses offsets[word][line] after the boundaries ahead of its
    word's bits 0 to 6, and skipped after those ahead of bit 7 and in the lead.
    """
    vdd = 1.2
    stream = [0] * lead + serbench.word_bits(SKEW_WORDS)
    levels = segment_lines.sequences(stream, previous=0, before=0)
    time = np.arange(0, (len(stream) + 1) * UI, 0.5e-12)
    waves = {"time": time, "vdd": vdd}
    for name in segment_lines.LINES:
        level = levels[name]
        points = [(0.0, level[0])]
        for index in range(1, len(stream)):
            if level[index] != level[index - 1]:
                word, bit = divmod(index - lead, 8)
                shift = offsets[word].get(name, 0.0) if word >= 0 and bit <= len(SKEW_BITS) else skipped
                at = index * UI + shift
                points += [(at - edge / 2, level[index - 1]), (at + edge / 2, level[index])]
        points.append((time[-1], level[-1]))
        waves[f"v({name})"] = vdd * np.interp(time, *zip(*points))
    return waves, np.arange(len(stream)) * UI, lead


def test_each_word_reads_its_own_boundaries():
    offsets = {0: {"trans_b": 3e-12}, 1: {"trans_b": 7e-12, "data": -2e-12}, 2: {"fall": -4e-12}}
    waves, starts, first = synthetic_lines(offsets)
    changes = [(first + 8 * word - 1) * UI for word in (1, 2)]
    spreads = []
    for word in range(3):
        index = word_index(starts, first, word, changes)
        assert index == first + 8 * word
        assert line_misses(waves, starts, index, word) == {}
        found = serbench.line_skew(line_crossings(waves, starts, index), starts)
        assert found["boundaries"] == 7
        spreads.append(found["all"]["spread"])
    assert spreads == pytest.approx([3e-12, 9e-12, 4e-12], abs=0.1e-12)

    # a line that misses its function in word 1 is found there only
    waves["v(data_b)"] = np.where(np.abs(waves["time"] - (first + 10.5) * UI) < UI / 2, 0.0, waves["v(data_b)"])
    assert [line_misses(waves, starts, first + 8 * word, word) for word in range(3)] == [{}, {"data_b": [2]}, {}]


def test_word_index_refuses_words_off_the_record_or_a_change_outside_bits_6_and_7():
    _, starts, first = synthetic_lines({0: {}, 1: {}, 2: {}})
    good = [(first + 8 * word - 1) * UI for word in (1, 2)]
    for word, changes in ((3, good), (-1, good), (1, [good[0] - 1.5 * UI, good[1]]),
                          (2, [good[0], good[1] + 0.9 * UI]), (2, [good[0], good[1] - 0.9 * UI])):
        with pytest.raises(MeasureError):
            word_index(starts, first, word, changes)
    with pytest.raises(MeasureError):
        word_index(starts[:first + 22], first, 2, good)


def test_line_skew_of_known_offsets():
    starts = np.arange(12) * UI
    offsets = {name: 1e-12 * index for index, name in enumerate(segment_lines.LINES)}
    crossings = {name: (starts[[2, 6]] + 150e-12 + offset, starts[[4, 8]] + 150e-12 + offset)
                 for name, offset in offsets.items()}
    found = serbench.line_skew(crossings, starts + 150e-12)
    for kind in ("rising", "falling", "all"):
        assert found[kind]["spread"] == pytest.approx(7e-12, abs=1e-15)
        assert (found[kind]["early"], found[kind]["late"]) == ("data", "trans_b")
    assert found["boundaries"] == 4

    # a complement falls where its line rises, and counts at that boundary
    crossings = {"data": ([1.350e-9, 2.950e-9], [2.150e-9, 3.750e-9]),
                 "data_b": ([2.153e-9, 3.753e-9], [1.354e-9, 2.952e-9])}
    found = serbench.line_skew(crossings, np.arange(12) * UI + 150e-12, names=("data", "data_b"))
    assert found["all"]["spread"] == pytest.approx(4e-12, abs=1e-15)
    assert found["all"]["boundary"] == pytest.approx(1.350e-9)
    assert found["rising"] is None and found["falling"] is None
    # one line alone has no spread
    with pytest.raises(serbench.MeasurementError):
        serbench.line_skew({"data": crossings["data"]}, np.arange(12) * UI + 150e-12, names=("data",))


def test_line_skew_picks_the_worst_boundary_in_both_orders():
    starts = np.arange(12) * UI
    for late, other in ((6e-12, 2e-12), (2e-12, 6e-12)):
        crossings = {"rise": (starts[[2, 6]], starts[[3, 7]]),
                     "fall": (starts[[2, 6]] + [late, other], starts[[3, 7]] + [other, 9e-12])}
        found = serbench.line_skew(crossings, starts, names=("rise", "fall"))
        assert found["rising"]["spread"] == pytest.approx(6e-12, abs=1e-15)
        assert found["rising"]["boundary"] == pytest.approx(starts[2] if late > other else starts[6])
        assert found["falling"]["spread"] == pytest.approx(9e-12, abs=1e-15)
        assert found["all"]["spread"] == pytest.approx(9e-12, abs=1e-15)
        assert (found["falling"]["early"], found["falling"]["late"]) == ("rise", "fall")
        swapped = serbench.line_skew({"fall": crossings["fall"], "rise": crossings["rise"]}, starts,
                                     names=("rise", "fall"))
        assert swapped["falling"]["spread"] == found["falling"]["spread"]


def test_line_skew_refuses_missing_or_garbled_lines():
    starts = np.arange(12) * UI
    names = ("trans", "trans_b")
    good = {"trans": (starts[[2, 6]], starts[[3, 7]]), "trans_b": (starts[[3, 7]], starts[[2, 6]])}
    assert serbench.line_skew(good, starts, names=names)["all"]["spread"] == 0
    for bad in ({"trans": good["trans"], "trans_b": (starts[[3]], starts[[2, 6]])},
                {"trans": good["trans"], "trans_b": (starts[[3, 7]], [])},
                {"trans": good["trans"], "trans_b": (starts[[3, 7]], starts[[2, 6]] * np.nan)},
                {"trans": good["trans"], "trans_b": (starts[[3, 7]], starts[[2, 6]] + 0.4 * UI)},
                {"trans": good["trans"], "trans_b": (starts[[3, 7]] + [0, -UI], starts[[2, 6]])},
                {"trans": good["trans"], "trans_b": (starts[[3, 7]],)},
                {"trans": good["trans"]},
                {}):
        with pytest.raises(serbench.MeasurementError):
            serbench.line_skew(bad, starts, names=names)
    with pytest.raises(serbench.MeasurementError):
        serbench.line_skew(good, starts[:1], names=names)

    # each of the eight lines must be there
    offsets = {name: (starts[[2, 6]], starts[[3, 7]]) for name in segment_lines.LINES}
    assert serbench.line_skew(offsets, starts)["all"]["spread"] == 0
    del offsets["fall_b"]
    with pytest.raises(serbench.MeasurementError):
        serbench.line_skew(offsets, starts)


@pytest.fixture(scope="module")
def skew_runs():
    """One run a corner, with SKEW_SETTINGS on its words in turn."""
    runs = {}

    def get(corner):
        if corner not in runs:
            runs[corner] = skew_run(corner)
        return runs[corner]
    return get


# At slow the falling lines spread by up to 6.4 ps among themselves (data to fall_b).
SKEW_MISSES = {
    ("slow", 1): "lines 6.4 ps apart at slow, setting 1 (data to fall_b), rising 4.0 ps, falling 6.4 ps",
    ("slow", 8): "lines 5.8 ps apart at slow, setting 8 (data to fall_b), rising 4.2 ps, falling 5.8 ps",
    ("slow", 16): "lines 5.9 ps apart at slow, setting 16 (fall to trans_b), rising 4.4 ps, falling 5.7 ps",
}
SKEW_CASES = [pytest.param(corner, setting, id=f"{corner}-{setting}", marks=[pytest.mark.xfail(
                  strict=True, raises=AssertionError, reason=SKEW_MISSES[corner, setting])]
                  if (corner, setting) in SKEW_MISSES else [])
              for corner in ("tt", "slow", "fast") for setting in SKEW_SETTINGS]


@pytest.mark.parametrize("corner,setting", SKEW_CASES)
def test_line_skew(skew_runs, corner, setting):
    """The eight lines cross within 5 ps of each other at the boundaries of a word's first six UIs.

    tx_ser8 drives tx_driver's input stage, and one run a corner sends settings 1, 8 and 16
    on words 0, 1 and 2.
    """
    waves = skew_runs(corner)
    word = SKEW_SETTINGS.index(setting)
    starts, first = skew_grid(waves)
    index = word_index(starts, first, word)
    missed = line_misses(waves, starts, index, word)
    if missed:
        record(f"line skew {corner} setting {setting}: lines miss their functions in UIs of word {word}, "
               + ", ".join(f"{name} {ui}" for name, ui in missed.items()) + f", {waves['cpu_s']:.0f} CPU s")
    assert missed == {}
    found = serbench.line_skew(line_crossings(waves, starts, index), starts)
    assert found["rising"] and found["falling"]
    text = ", ".join(f"{kind} {found[kind]['spread'] * 1e12:.1f} ps ({found[kind]['early']} to "
                     f"{found[kind]['late']})" for kind in ("rising", "falling", "all"))
    record(f"line skew {corner} setting {setting}: {text} over {found['boundaries']} boundaries of word {word}, "
           f"{waves['cpu_s']:.0f} CPU s")
    assert found["all"]["spread"] <= SKEW_LIMIT


# DC benches

DC_PROBES = {"vp": "v(txp)", "vn": "v(txn)", "vmid": "v(xdrv.xout.vmid)"}
S8_UP_FINGERS = ("ub", "u0", "u1", "u2", "u3", "u4", "u5")
DC_FIGURES = {}


def s8_probes():
    """Finger currents, shunt currents and shunt gate net of the s8 leg of txp."""
    probes = {f"i{k}": f"@n.xdrv.xout.xmp8{k}.nsg13_lv_pmos[ids]" for k in S8_UP_FINGERS}
    probes.update({"isn": "@n.xdrv.xout.xmp8sn.nsg13_lv_nmos[ids]", "isp": "@n.xdrv.xout.xmp8sp.nsg13_lv_pmos[ids]",
                   "vgate": f"v(xdrv.xout.{outstage_net('XMp8sn', 0)})"})
    return probes


def alter_lines(first, second):
    """The alter commands that take the circuit of deck first to that of deck second.

    Only the value of a voltage source or a resistor may differ, and the title
    line is skipped. Any other difference raises, so a point never runs on a
    circuit that its own deck would not hold.
    """
    old, new = first.splitlines(), second.splitlines()
    if len(old) != len(new):
        raise MeasureError(f"decks of {len(old)} and {len(new)} lines")
    alters = []
    for a, b in zip(old[1:], new[1:]):
        if a == b:
            continue
        fa, fb = a.split(), b.split()
        if len(fa) != 4 or len(fb) != 4 or fa[:3] != fb[:3] or fa[0][0].lower() not in "vr":
            raise MeasureError(f"decks differ beyond a source or load value: {a!r} and {b!r}")
        try:
            float(fb[3])
        except ValueError:
            raise MeasureError(f"no value in {b!r}") from None
        alters.append(f"alter {fb[0]} {'dc' if fb[0][0].lower() == 'v' else 'resistance'} = {fb[3]}")
    return alters


def dc_key(corner, setting, level, temp, load_ohms):
    state = "".join(map(str, level)) if isinstance(level, tuple) else level
    return corner, temp, setting, state, load_ohms


def dc_points(corner, points, temp=None):
    """Operating points of the driver into a differential load, each with every DC probe.

    points holds (setting, level, load_ohms). The points no earlier call has
    run go into one deck, which solves the first and then alters the sources
    that differ from each point's own deck before solving again. The plots are
    cleared ahead of every op, so a point that does not converge can't print
    the figures of the point before it.
    """
    keys = [dc_key(corner, setting, level, temp, ohms) for setting, level, ohms in points]
    new = {key: point for key, point in zip(keys, points) if key not in DC_FIGURES}
    if new:
        folder = RUNS / ("dc_" + "_".join(map(str, next(iter(new)))))
        folder.mkdir(parents=True, exist_ok=True)
        probes = {**DC_PROBES, **s8_probes()}
        decks = [driver_deck(corner, folder, setting, level, [], load="diff", temp=temp, load_ohms=ohms)
                 for setting, level, ohms in new.values()]
        setting, level, ohms = next(iter(new.values()))
        deck = driver_deck(corner, folder, setting, level, ops_in_turn(folder, decks, probes), load="diff",
                           temp=temp, load_ohms=ohms)
        spice.run(deck, folder, "op")
        DC_FIGURES.update(zip(new, figures_in_turn(folder, len(decks), probes)))
    return [DC_FIGURES[key] for key in keys]


def ops_in_turn(folder, decks, probes):
    """Control lines that solve the operating point of each deck in turn, in the first deck.

    The sources that differ from the deck before are altered ahead of each op. Each point
    prints to a file of its own, because the warnings of the next op go to stderr and can
    land inside a buffered print line of the log.
    """
    analysis = []
    for index, deck in enumerate(decks):
        (folder / f"point{index}.txt").unlink(missing_ok=True)
        if index:
            analysis += alter_lines(decks[index - 1], deck)
        analysis += ["destroy all", "op"] + [f"let p{index}_{k} = {v}" for k, v in probes.items()]
        analysis.append(f"print {' '.join(f'p{index}_{k}' for k in probes)} > point{index}.txt")
    return analysis


def figures_in_turn(folder, count, probes):
    """The figures of each point that ops_in_turn solved, in order."""
    return [point_figures(folder / f"point{index}.txt", f"p{index}_", probes) for index in range(count)]


def point_figures(path, prefix, probes):
    """The figures of one DC point from its print file, every probe once."""
    if not path.exists():
        raise MeasureError(f"no figures in {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = spice.FIGURE.match(line)
        if not match or not match.group(1).startswith(prefix):
            raise MeasureError(f"{path}: unparsed line {line!r}")
        figures[match.group(1)[len(prefix):]] = float(match.group(2))
    missing = [k for k in probes if k not in figures]
    if missing or len(figures) != len(probes):
        raise MeasureError(f"{path}: figures {sorted(figures)} against probes {sorted(probes)}")
    return figures


def dc_point(corner, setting, level, temp=None, load_ohms=100):
    return dc_points(corner, [(setting, level, load_ohms)], temp)[0]


def test_alter_lines_move_only_the_changed_sources(tmp_path):
    first = "bench, setting 0\nvdm sdm 0 1.2\nvs8_shunt s8_shunt 0 0.0\ncpadp txp 0 200f\nrdiff txp txn 100\n"
    second = "bench, setting 16\nvdm sdm 0 0\nvs8_shunt s8_shunt 0 1.2\ncpadp txp 0 200f\nrdiff txp txn 200\n"
    assert alter_lines(first, second) == ["alter vdm dc = 0", "alter vs8_shunt dc = 1.2",
                                          "alter rdiff resistance = 200"]
    assert alter_lines(second, first) == ["alter vdm dc = 1.2", "alter vs8_shunt dc = 0.0",
                                          "alter rdiff resistance = 100"]
    # the alters take the deck of one point to that of another
    decks = [driver_deck("tt", tmp_path, setting, level, [], load="diff", load_ohms=ohms)
             for setting, level, ohms in ((0, 1, 100), (16, (1, 0), 200))]
    lines = decks[0].splitlines()
    for alter in alter_lines(*decks):
        name, value = alter.split()[1], alter.split()[-1]
        index = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
        lines[index] = " ".join(lines[index].split()[:3] + [value])
    assert lines[1:] == decks[1].splitlines()[1:]
    assert any(line.startswith("alter vs8_shunt ") for line in alter_lines(*decks))


def test_alter_lines_refuse_other_changes():
    first = "bench\nvdm sdm 0 1.2\ncpadp txp 0 200f\nrdiff txp txn 100\n"
    for second in ("bench\nvdm sdx 0 1.2\ncpadp txp 0 200f\nrdiff txp txn 100\n",
                   "bench\nvdm sdm 0 1.2\ncpadp txp 0 300f\nrdiff txp txn 100\n",
                   "bench\nvdm sdm 0 pwl(0 0 1n 1.2)\ncpadp txp 0 200f\nrdiff txp txn 100\n",
                   "bench\nvdm sdm 0 high\ncpadp txp 0 200f\nrdiff txp txn 100\n",
                   "bench\nvdm sdm 0 1.2\ncpadp txp 0 200f\n"):
        with pytest.raises(MeasureError):
            alter_lines(first, second)


def test_dc_points_need_every_figure_of_every_point(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "RUNS", tmp_path)
    monkeypatch.setitem(globals(), "DC_FIGURES", {})
    probes = {**DC_PROBES, **s8_probes()}
    decks = []
    files = {0: {k: 1.0 for k in probes}, 1: {k: 2.0 for k in probes if k != "vn"}}

    def fake_run(deck, folder, name):
        decks.append(deck)
        for index in range(deck.count("\nop\n")):
            lines = [f"p{index}_{k} = {v:.10e}" for k, v in files[index].items()]
            (folder / f"point{index}.txt").write_text("\n".join(lines) + "\n")
        return {}
    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(MeasureError):
        dc_points("tt", [(0, 1, 100), (0, 0, 100)])
    # a point run before is taken again and only the new one goes into a deck
    monkeypatch.setitem(globals(), "DC_FIGURES", {})
    first = dc_point("tt", 0, 1)
    again, other = dc_points("tt", [(0, 1, 100), (0, 0, 100)])
    assert first == again and first["vp"] == 1.0 and other["vp"] == 1.0
    assert len(decks) == 3 and decks[-1].count("\nop\n") == 1


def test_point_figures_refuse_missing_garbled_or_foreign_lines(tmp_path):
    probes = {"vp": "v(txp)", "vn": "v(txn)"}
    path = tmp_path / "point1.txt"
    with pytest.raises(MeasureError):
        point_figures(path, "p1_", probes)
    path.write_text("p1_vp = 9.0e-01\np1_vn = 3.0e-01\n")
    assert point_figures(path, "p1_", probes) == {"vp": 0.9, "vn": 0.3}
    for text in ("p1_vp = 9.0e-01\n", "p1_vp = 9.0e-01\np1_vn = 3Warning: singular matrix\n",
                 "p1_vp = 9.0e-01\np0_vn = 3.0e-01\n", ""):
        path.write_text(text)
        with pytest.raises(MeasureError):
            point_figures(path, "p1_", probes)


# The DC tests of one corner and temperature run in one xdist group, so their points are
# solved in one deck, in the order the first test asks for them, to parse the driver once.
IMPEDANCE_POINTS = [(0, 1, 100), (0, 0, 100)]
SHUNT_LEG_POINTS = [(0, 1, 100), (16, 1, 100)]
SETTLED_POINTS = [(16, (1, 0), 100), (16, (0, 1), 100), (16, 1, 100), (16, 0, 100), (16, (1, 0), 200),
                  (16, 1, 200)]


def group_points(corner, temp=None):
    """Every DC point that the tests at a corner and temperature read, the first test's first."""
    groups = [IMPEDANCE_POINTS, SHUNT_LEG_POINTS] if temp is None else [SHUNT_LEG_POINTS, SETTLED_POINTS]
    points = []
    for point in (point for group in groups for point in group):
        if point not in points:
            points.append(point)
    return dc_points(corner, points, temp)


def test_group_points_solve_each_corner_and_temperature_in_one_deck(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "RUNS", tmp_path)
    monkeypatch.setitem(globals(), "DC_FIGURES", {})
    probes = {**DC_PROBES, **s8_probes()}
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        for index in range(deck.count("\nop\n")):
            lines = [f"p{index}_{k} = {len(decks) * 100 + index:.10e}" for k in probes]
            (folder / f"point{index}.txt").write_text("\n".join(lines) + "\n")
        return {}
    monkeypatch.setattr(spice, "run", fake_run)
    for temp, count in ((None, 3), (-40, 7)):
        group_points("slow", temp)
        assert decks[-1].count("\nop\n") == count
        # the first test's first point is the one the deck solves from its own sources
        assert decks[-1].startswith("tx_driver bench, slow, setting 0\n")
        assert dc_points("slow", SHUNT_LEG_POINTS, temp)[0]["vp"] == len(decks) * 100
    dc_points("slow", IMPEDANCE_POINTS)
    dc_points("slow", SETTLED_POINTS, -40)
    assert len(decks) == 2


def pad_impedance(corner):
    vdd = spice.corners()[corner]["vdd"]
    result = {}
    group_points(corner)
    for level, f in zip((1, 0), dc_points(corner, IMPEDANCE_POINTS)):
        current = (f["vp"] - f["vn"]) / 100
        if abs(current) < 1e-4:
            raise MeasureError("no current into the load")
        high, low = (("txp", "txn") if level else ("txn", "txp"))
        vhigh, vlow = (f["vp"], f["vn"]) if level else (f["vn"], f["vp"])
        result[f"{high} pull-up"] = (vdd - vhigh) / abs(current)
        result[f"{low} pull-down"] = vlow / abs(current)
    return result


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_pad_impedance(corner):
    """Each pad's impedance with the fixed codes, pads into 100 ohm differential.

    The specification's 50 ohm +-10% holds after calibration, so only the
    typical corner is held to it here; slow and fast are printed.
    """
    r = pad_impedance(corner)
    record(f"impedance {corner} codes {PU_CODE}/{PD_CODE}: " +
           ", ".join(f"{k} {v:.1f}" for k, v in sorted(r.items())))
    for value in r.values():
        assert math.isfinite(value) and value > 0
        if corner == "tt":
            assert 45 <= value <= 55


# corners, and the two temperature points where the shunt gates are weakest and strongest
SHUNT_POINTS = [("tt", None), ("slow", None), ("fast", None), ("slow", -40), ("fast", 105)]


def point_name(corner, temp):
    return corner if temp is None else f"{corner} at {temp} C"


def outstage_net(device, terminal):
    """The net on one terminal of a tx_outstage device, as its netlist names it.

    The inner nodes of the drawn legs carry no label, so xschem numbers them.
    """
    path = spice.NETLIST_DIR / "tx_outstage.spice"
    if not path.exists():
        raise MeasureError(f"no netlist {path}: run make netlists")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == device.lower():
            return fields[1 + terminal].lower()
    raise MeasureError(f"no device {device} in {path}")


def shunt_leg(corner, temp=None):
    """s8 of txp: drive leg at the mission drop, shunt leg and its gate on a non-transition bit.

    The drive leg is taken at setting 0 with the pad high into the load, the
    shunt leg at setting 16 on a non-transition bit. The gate is the
    transmission gate between the shunt resistor and vmid.
    """
    vdd = spice.corners()[corner]["vdd"]
    group_points(corner, temp)
    drive, shunt = dc_points(corner, SHUNT_LEG_POINTS, temp)
    drive_current = sum(abs(drive[f"i{k}"]) for k in S8_UP_FINGERS)
    if drive_current < 1e-5:
        raise MeasureError("no current in the drive leg")
    shunt_current = abs(shunt["isn"]) + abs(shunt["isp"])
    if shunt_current < 1e-5:
        raise MeasureError("no current in the shunt leg")
    r_drive = (vdd - drive["vp"]) / drive_current
    r_shunt = (shunt["vp"] - shunt["vmid"]) / shunt_current
    r_gate = (shunt["vgate"] - shunt["vmid"]) / shunt_current
    return {"drive": r_drive, "shunt": r_shunt, "gate": r_gate, "resistor": r_shunt - r_gate}


COLD_SHUNT = pytest.mark.xfail(strict=True, raises=AssertionError, reason="s8 shunt leg 1.384 times its drive leg at ss, 1.14 V, -40 C, "
                               "gate 130.3 ohm or 69% of its resistors; the gates are not widened, and the "
                               "de-emphasis, impedance, return-loss and ripple rows over temperature decide")


@pytest.mark.parametrize("corner,temp", [
    pytest.param(c, t, id=point_name(c, t).replace(" ", ""), marks=[COLD_SHUNT] if (c, t) == ("slow", -40) else [])
    for c, t in SHUNT_POINTS])
def test_shunt_to_drive_ratio(corner, temp):
    """DC resistance of the s8 shunt leg against its drive leg, txp pad."""
    r = shunt_leg(corner, temp)
    ratio = r["shunt"] / r["drive"]
    record(f"shunt/drive {point_name(corner, temp)} s8: drive {r['drive']:.1f} ohm, shunt {r['shunt']:.1f} ohm, "
           f"ratio {ratio:.3f}, gate {r['gate']:.1f} ohm ({100 * r['gate'] / r['resistor']:.0f}% of the resistors)")
    assert 0.8 <= ratio <= 1.25


def pad_output_ohms(corner, setting, state, temp):
    """Output impedance of one pad from the differential levels into 100 and 200 ohm."""
    levels = {}
    for ohms in (100, 200):
        f = dc_point(corner, setting, state, temp=temp, load_ohms=ohms)
        levels[ohms] = f["vp"] - f["vn"]
    low, high = levels[100], levels[200]
    if abs(low) < 1e-3 or abs(high) <= abs(low):
        raise MeasureError(f"pad levels {low:.4f} and {high:.4f} V give no impedance")
    return (low - high) / (2 * (high / 200 - low / 100))


@pytest.mark.parametrize("corner,temp", [pytest.param("slow", -40, id="slow-40C"),
                                         pytest.param("fast", 105, id="fast105C")])
def test_shunt_state_over_temperature(corner, temp):
    """Setting 16 from the settled levels, and the pad impedance driving and shunting.

    The transition swing is taken between dm 1, dp 0 and dm 0, dp 1, the
    non-transition swing between dm = dp = 1 and dm = dp = 0, all into 100 ohm
    differential, so both polarities of the split pairs are in.
    """
    group_points(corner, temp)
    dc_points(corner, SETTLED_POINTS, temp)

    def level(state):
        f = dc_point(corner, 16, state, temp=temp)
        return f["vp"] - f["vn"]
    swing_t = level((1, 0)) - level((0, 1))
    swing_n = level(1) - level(0)
    if swing_t <= 0 or swing_n <= 0:
        raise MeasureError("levels have the wrong sign")
    db = 20 * math.log10(swing_n / swing_t)
    driving = pad_output_ohms(corner, 16, (1, 0), temp)
    shunting = pad_output_ohms(corner, 16, 1, temp)
    record(f"setting 16 {point_name(corner, temp)}: {db:.2f} dB from settled levels, pad {driving:.1f} ohm "
           f"driving, {shunting:.1f} ohm on a non-transition bit")
    assert abs(db - deemph.nominal_db(16)) <= 0.5


# segment logic truth table

def expected_gates(drive, shunt, up, down, en, dm, dp):
    """Pull-up, pull-down and shunt requests of a segment for txp, from the enable rules."""
    if not en:
        return 0, 0, 0
    transition = dm != dp
    if transition and drive:
        return dm, 1 - dm, 0
    if shunt:
        return 0, 0, 1
    if up:
        return 1, 0, 0
    if down:
        return 0, 1, 0
    if drive:
        return dm, 1 - dm, 0
    return 0, 0, 0


# (drive, shunt, up, down, en)
LOGIC_CASES = [(1, 0, 0, 0, 1), (1, 1, 0, 0, 1), (1, 0, 1, 0, 1), (1, 0, 0, 1, 1), (0, 0, 0, 0, 1),
               (0, 1, 0, 0, 1), (0, 0, 1, 0, 1), (0, 0, 0, 1, 1), (1, 1, 0, 0, 0), (0, 1, 0, 0, 0)]


def logic_deck(corner, folder, dm, dp, analysis=None):
    """The truth-table deck at one data pair, with an op that prints every gate unless analysis is given."""
    vdd = spice.corners()[corner]["vdd"]
    header = spice.header_file(corner, folder)
    cells = spice.netlist_file(["tx_segctl", "tx_segdrv"], folder)
    lines = [f"segment logic truth table, {corner}, dm {dm} dp {dp}", f".include {header}",
             f".include {cells}", "vdd vdd 0 {vdd}"]
    lines += [f"vl_{name} {name} 0 {vdd * level}" for name, level in segment_lines.levels(dm, dp).items()]
    names = {}
    for index, (drive, shunt, up, down, en) in enumerate(LOGIC_CASES):
        lines += [f"vcase{index}_{k} case{index}_{k} 0 {vdd * bit}"
                  for k, bit in enumerate((drive, shunt, up, down, en))]
        inputs = " ".join(f"case{index}_{k}" for k in range(5))
        outputs = " ".join(f"c{index}_{o}" for o in ("pu", "pub", "pd", "pdb", "sh", "shb"))
        lines.append(f"xseg{index} data data_b rise rise_b fall fall_b trans trans_b {inputs} {outputs} vdd 0 tx_segctl")
        for o in ("pu", "pub", "pd", "pdb", "sh", "shb"):
            names[f"c{index}_{o}"] = f"v(c{index}_{o})"
    for index, en in enumerate((1, 0)):
        lines += [f"vs15d{index} s15d{index} 0 {vdd}", f"vs15e{index} s15e{index} 0 {vdd * en}",
                  f"x15_{index} data data_b rise rise_b fall fall_b trans trans_b s15d{index} s15e{index} "
                  f"d{index}_pu d{index}_pub d{index}_pd d{index}_pdb vdd 0 tx_segdrv"]
        for o in ("pu", "pub", "pd", "pdb"):
            names[f"d{index}_{o}"] = f"v(d{index}_{o})"
    if analysis is None:
        analysis = ["op"] + [f"let {k} = {v}" for k, v in names.items()] + [f"print {k}" for k in names]
    lines += [".control"] + list(analysis) + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


LOGIC_PAIRS = [(0, 0), (0, 1), (1, 0), (1, 1)]
LOGIC_FIGURES = {}


def logic_figures(dm, dp):
    """The gate levels at one data pair, from one deck that solves every pair in turn.

    Each pair's deck differs from the one before only in the line sources, so
    the deck alters them between ops, and each op prints to a file of its own.
    """
    if not LOGIC_FIGURES:
        folder = RUNS / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        decks = [logic_deck("tt", folder, *pair)[0] for pair in LOGIC_PAIRS]
        names = logic_deck("tt", folder, *LOGIC_PAIRS[0])[1]
        spice.run(logic_deck("tt", folder, *LOGIC_PAIRS[0], ops_in_turn(folder, decks, names))[0], folder, "op")
        LOGIC_FIGURES.update(zip(LOGIC_PAIRS, figures_in_turn(folder, len(decks), names)))
    return LOGIC_FIGURES[dm, dp]


@pytest.mark.parametrize("dm,dp", LOGIC_PAIRS)
def test_segment_logic_truth_table(dm, dp):
    """Every enable combination of tx_segctl and tx_segdrv at each data pair, tt."""
    figures = logic_figures(dm, dp)
    vdd = spice.corners()["tt"]["vdd"]

    def level(name):
        value = figures.get(name)
        if value is None:
            raise MeasureError(f"no figure for {name}")
        if 0.1 * vdd < value < 0.9 * vdd:
            raise MeasureError(f"{name} at {value:.3f} V is not a logic level")
        return int(value > vdd / 2)

    for index, case in enumerate(LOGIC_CASES):
        pu, pd, sh = expected_gates(*case, dm, dp)
        got = {o: level(f"c{index}_{o}") for o in ("pu", "pub", "pd", "pdb", "sh", "shb")}
        want = {"pu": pu, "pub": 1 - pu, "pd": pd, "pdb": 1 - pd, "sh": sh, "shb": 1 - sh}
        assert got == want, f"enables {case}: {got}"
    for index, en in enumerate((1, 0)):
        pu, pd, _ = expected_gates(1, 0, 0, 0, en, dm, dp)
        got = {o: level(f"d{index}_{o}") for o in ("pu", "pub", "pd", "pdb")}
        assert got == {"pu": pu, "pub": 1 - pu, "pd": pd, "pdb": 1 - pd}, f"s15, en {en}: {got}"


PREDRIVERS = ("tx_predrv_trim", "tx_predrv_trim8", "tx_predrv_trim4", "tx_predrv_fixed")
# each code bit is set in one pattern and clear in the other
SELECT_CODES = (0b101010, 0b010101)


def predriver_ports(cell, prefix):
    """Port names of one pre-driver instance, and its finger-gate outputs in order."""
    shunt = cell != "tx_predrv_trim"
    fixed = cell.startswith("tx_predrv_fixed")
    fingers = ["u", "d"] if fixed else (
        ["ub"] + [f"u{k}" for k in range(6)] + ["db"] + [f"d{k}" for k in range(6)])
    inputs = [f"{prefix}_up", f"{prefix}_dnb"] + ([f"{prefix}_sh", f"{prefix}_shb"] if shunt else [])
    codes = [] if fixed else [f"{prefix}_c{k}" for k in range(6)] * 2
    outputs = [f"{prefix}_{name}" for name in fingers] + ([f"{prefix}_sn", f"{prefix}_sp"] if shunt else [])
    return inputs + codes + outputs, outputs


def predriver_expected(name, request, code):
    """Logic level of a finger or shunt gate for a request (1 asks for drive and shunt) and code."""
    if name in ("ub", "u"):
        return 1 - request
    if name in ("db", "d"):
        return request
    if name == "sp":
        return 1 - request
    if name == "sn":
        return request
    bit = (code >> int(name[1])) & 1
    if name[0] == "u":
        return 1 - request if bit else 1
    return request if bit else 0


def test_predriver_code_selects():
    """Every finger gate of every pre-driver follows its request where its code bit is set, and is off where not, tt."""
    folder = RUNS / "predriver_selects"
    vdd = spice.corners()["tt"]["vdd"]
    header = spice.header_file("tt", folder)
    cells = spice.netlist_file(list(PREDRIVERS), folder)
    lines = ["pre-driver code selects, tt", f".include {header}", f".include {cells}", "vdd vdd 0 {vdd}"]
    expected = {}
    for cell in PREDRIVERS:
        for request in (0, 1):
            for code in SELECT_CODES:
                prefix = f"{cell[10:]}_{request}_{code}"
                ports, outputs = predriver_ports(cell, prefix)
                lines += [f"vu_{prefix} {prefix}_up 0 {vdd * request}", f"vd_{prefix} {prefix}_dnb 0 {vdd * (1 - request)}",
                          f"vs_{prefix} {prefix}_sh 0 {vdd * request}", f"vt_{prefix} {prefix}_shb 0 {vdd * (1 - request)}"]
                lines += [f"vc{k}_{prefix} {prefix}_c{k} 0 {vdd * ((code >> k) & 1)}" for k in range(6)]
                lines.append(f"x_{prefix} {' '.join(ports)} vdd 0 {cell}")
                for net in outputs:
                    expected[net] = predriver_expected(net[len(prefix) + 1:], request, code)
    lines += [".control", "op"] + [f"let g_{net} = v({net})" for net in expected]
    lines += [f"print g_{net}" for net in expected] + [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder, "op")
    wrong = []
    for net, want in expected.items():
        value = figures.get(f"g_{net}")
        if value is None:
            raise MeasureError(f"no figure for {net}")
        if not (value > 0.9 * vdd if want else value < 0.1 * vdd):
            wrong.append(f"{net} {value:.3f} V")
    record(f"pre-driver selects tt: {len(expected)} gates, {len(wrong)} wrong")
    assert len(expected) == 4 * (14 + 16 + 16 + 4)
    assert not wrong, ", ".join(wrong[:6])


# driver power bench measurements

def power_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("driver_power", ROOT / "benches" / "driver_power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The 40 bits after the warm-up hold 20 transitions, the density of the whole PRBS7 period
# (64 of 127), and read within 1% of it. make driver-power runs the whole period.
POWER_BITS = 40


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="segment logic 1.003 mW at tt on 40 bits of PRBS7, "
                   "over its 0.5 mW allocation")
def test_segment_logic_power_tt(capsys):
    """vdd_seg of tx_driver at tt, setting 16, 40 bits of PRBS7, within the 0.5 mW of the segment logic."""
    bench = power_bench()
    bench.main(["--corner", "tt", "--bits", str(POWER_BITS), "--folder", str(RUNS / "power")])
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    if "segment_logic_mw" not in printed:
        raise MeasureError("driver power bench printed no segment logic figure")
    if printed.get("bits") != str(POWER_BITS):
        raise MeasureError(f"driver power bench measured {printed.get('bits')} bits, not {POWER_BITS}")
    power = float(printed["segment_logic_mw"])
    record(f"segment logic power tt setting 16, {POWER_BITS} bits of PRBS7, {power:.3f} mW")
    assert power <= 0.5


def test_average_of_a_ramp_and_a_short_window():
    bench = power_bench()
    time = np.linspace(0, 10e-9, 1001)
    value = time / 10e-9
    assert bench.average(time, value, 2e-9, 6e-9) == pytest.approx(0.4, abs=2e-3)
    with pytest.raises(bench.BenchError):
        bench.average(time, value, 2e-9, 2.02e-9)


def synthetic_supplies(shunt_ma):
    time = np.linspace(0, 4e-9, 401)
    data = {"time": time, "i(vseg)": np.full_like(time, -1e-3), "i(vpre)": np.full_like(time, -3e-3),
            "i(vtx)": np.full_like(time, -6e-3)}
    names = []
    for index, ma in enumerate(shunt_ma):
        name = f"@n.shunt{index}[ids]"
        data[name] = np.full_like(time, ma * 1e-3)
        names.append(name)
    return data, names


def test_power_split_of_known_currents_in_both_orders():
    bench = power_bench()
    for order in ((-0.5, -0.25), (-0.25, -0.5), (0.5, 0.25)):
        data, names = synthetic_supplies(order)
        result = bench.powers(data, 1.2, 0.5e-9, 3.5e-9, names)
        assert result["segment_logic_mw"] == pytest.approx(1.2)
        assert result["shunt_gate_mw"] == pytest.approx(0.9)
        assert result["predriver_data_mw"] == pytest.approx(2.7)
        assert result["output_stage_mw"] == pytest.approx(7.2)


def test_power_split_refuses_missing_and_implausible_currents():
    bench = power_bench()
    data, names = synthetic_supplies((-0.5,))
    with pytest.raises(bench.BenchError):
        bench.powers(data, 1.2, 0.5e-9, 3.5e-9, names + ["@n.missing[ids]"])
    data, names = synthetic_supplies((-3.5,))
    with pytest.raises(bench.BenchError):
        bench.powers(data, 1.2, 0.5e-9, 3.5e-9, names)
    data, names = synthetic_supplies((-0.5,))
    data["i(vseg)"] = data["i(vseg)"] * np.nan
    with pytest.raises(bench.BenchError):
        bench.powers(data, 1.2, 0.5e-9, 3.5e-9, names)


CHAIN_NETLIST = """.subckt cell up sh shb u sn sp vdd vss
XMa1p a1 up vdd vdd sg13_lv_pmos w=1u l=0.13u
XMa1n a1 up vss vss sg13_lv_nmos w=1u l=0.13u
XMs1p s1 sh vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1n s1 sh vss vss sg13_lv_nmos w=1u l=0.13u
XMs2p sp s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2n sp s1 vss vss sg13_lv_nmos w=1u l=0.13u
XMt1p sn shb vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
XMt1n sn shb vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_shunt_chain_is_traced_from_sh_and_shb():
    bench = power_bench()
    cells = bench.subcircuits(CHAIN_NETLIST)
    assert sorted(bench.shunt_chain_pmos(cells["cell"])) == ["XMs1p", "XMs2p", "XMt1p"]
    without = bench.subcircuits(CHAIN_NETLIST.replace(" sh ", " up ").replace(" shb ", " up "))
    with pytest.raises(bench.BenchError):
        bench.shunt_chain_pmos(without["cell"])


# sh -> inverter -> pass gate tied on -> inverter -> sp, as the pre-drivers draw it
PASS_GATE_NETLIST = """.subckt cell up sh u sp vdd vss
XMs1p s1 sh vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs1n s1 sh vss vss sg13_lv_nmos w=1u l=0.13u
XMgn s1 vdd s2 vss sg13_lv_nmos w=1u l=0.13u
XMgp s2 vss s1 vdd sg13_lv_pmos w=1u l=0.13u
XMs2p sp s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMs2n sp s2 vss vss sg13_lv_nmos w=1u l=0.13u
XMa1p u up vdd vdd sg13_lv_pmos w=1u l=0.13u
XMa1n u up vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_shunt_chain_is_traced_through_a_pass_gate_tied_on():
    bench = power_bench()
    cells = bench.subcircuits(PASS_GATE_NETLIST)
    assert sorted(bench.shunt_chain_pmos(cells["cell"])) == ["XMs1p", "XMs2p"]
    # a pass gate on a signal, not a rail, does not extend the chain
    cut = bench.subcircuits(PASS_GATE_NETLIST.replace("XMgn s1 vdd s2", "XMgn s1 up s2").replace(
        "XMgp s2 vss s1", "XMgp s2 up s1"))
    assert sorted(bench.shunt_chain_pmos(cut["cell"])) == ["XMs1p"]


def test_unshunted_predriver_must_have_no_chain():
    bench = power_bench()
    cells = bench.subcircuits(CHAIN_NETLIST)
    with pytest.raises(bench.BenchError, match="XMs1p"):
        bench.check_unshunted(cells["cell"], "cell")
    without = bench.subcircuits(CHAIN_NETLIST.replace(" sh ", " up ").replace(" shb ", " up "))
    bench.check_unshunted(without["cell"], "cell")
