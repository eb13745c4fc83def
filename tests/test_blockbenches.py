"""Measurements of the deemph, rloss and supply benches, on known signals and the driver stand-in."""

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from sst_tx import balance, deemph as table, drivestate, prbs, spice
from sst_tx.drivestate import State

sys.path.insert(0, str(spice.ROOT / "benches"))
import deemph  # noqa: E402
import lane  # noqa: E402
import rloss  # noqa: E402
import supply  # noqa: E402

STANDIN = spice.ROOT / "tests" / "cases" / "standin_driver.spice"
RUNS = spice.BUILD / "tests" / "blockbenches"
UI = supply.UI


def folder(name):
    path = RUNS / name
    shutil.rmtree(path, ignore_errors=True)
    return path


# de-emphasis

def levels(high_t, high_s, low_t, low_s):
    return {"transition_high": high_t, "steady_high": high_s, "transition_low": low_t, "steady_low": low_s}


def nominal_settings(shift=None):
    """Every setting at its nominal, both polarities, with optional {(setting, polarity): dB} changes."""
    result = {k: {"high": table.nominal_db(k), "low": table.nominal_db(k)} for k in table.SETTINGS}
    for (k, polarity), value in (shift or {}).items():
        result[k][polarity] = value
    return result


def test_setting_db_known_levels():
    found = deemph.setting_db(levels(0.6, 0.3, -0.6, -0.45))
    assert found["high"] == pytest.approx(-6.0206, abs=1e-4)
    assert found["low"] == pytest.approx(20 * math.log10(0.75), abs=1e-9)
    # a swap of the two kinds of bit reads as gain, never as de-emphasis
    assert deemph.setting_db(levels(0.3, 0.6, -0.3, -0.6))["high"] == pytest.approx(6.0206, abs=1e-4)


def test_setting_db_refuses_wrong_sign_or_missing_level():
    with pytest.raises(deemph.DeemphError):
        deemph.setting_db(levels(0.6, -0.3, -0.6, -0.3))
    with pytest.raises(deemph.DeemphError):
        deemph.setting_db(levels(-0.6, -0.3, 0.6, 0.3))
    with pytest.raises(deemph.DeemphError):
        deemph.setting_db({"transition_high": 0.6, "steady_high": 0.3, "transition_low": -0.6})
    with pytest.raises(deemph.DeemphError):
        deemph.setting_db(levels(0.6, float("nan"), -0.6, -0.3))


def test_nominal_table_figures():
    found = deemph.figures(nominal_settings())
    assert found["error_db"] == pytest.approx(0, abs=1e-12)
    # the largest nominal step is the last one, 6.02 - 5.49 dB
    assert found["step_db"] == pytest.approx(table.nominal_db(15) - table.nominal_db(16), abs=1e-9)
    assert found["deepest_db"] == pytest.approx(6.0206, abs=1e-4)
    assert found["shallowest_db"] == 0


def test_worst_polarity_in_both_orders():
    for worse in ("high", "low"):
        better = "low" if worse == "high" else "high"
        found = deemph.figures(nominal_settings({(16, worse): -5.4, (16, better): -5.9,
                                                 (0, worse): -0.3, (0, better): 0.1,
                                                 (9, worse): table.nominal_db(9) + 0.4}))
        assert found["deepest_db"] == pytest.approx(5.4)
        assert found["shallowest_db"] == pytest.approx(0.3)
        assert found["error_db"] == pytest.approx(max(abs(-5.4 - table.nominal_db(16)), 0.4, 0.3), abs=1e-9)


def test_error_and_step_pick_the_largest():
    found = deemph.figures(nominal_settings({(5, "low"): table.nominal_db(5) - 0.45}))
    assert found["error_db"] == pytest.approx(0.45, abs=1e-9)
    # the step from 5 to 6 shrinks, the one from 4 to 5 grows by 0.45
    assert found["step_db"] == pytest.approx(table.nominal_db(4) - table.nominal_db(5) + 0.45, abs=1e-9)
    found = deemph.figures(nominal_settings({(5, "high"): table.nominal_db(5) + 0.45}))
    assert found["step_db"] == pytest.approx(table.nominal_db(5) - table.nominal_db(6) + 0.45, abs=1e-9)


def test_shallowest_keeps_its_sign():
    assert deemph.figures(nominal_settings({(0, "high"): 0.2}))["shallowest_db"] == pytest.approx(-0.2)
    assert deemph.figures(nominal_settings({(0, "low"): -0.2}))["shallowest_db"] == pytest.approx(0.2)


def test_figures_need_every_setting():
    settings = nominal_settings()
    del settings[7]
    with pytest.raises(deemph.DeemphError):
        deemph.figures(settings)


def test_steady_holds_follow_the_shunt_legs():
    short, first, second = drivestate.HOLD_TIME, deemph.VMID_HOLD, deemph.SECOND_HOLD
    assert short < second < first
    # setting 0 drives every segment, and nominal setting 4 only splits s2a and s2b
    assert deemph.steady_holds(0, 25, 20, "nominal") == (short, short)
    assert deemph.steady_holds(4, 25, 20, "nominal") == (short, short)
    # s1 alone shunts at nominal settings 1 and 5, and at weak setting 5
    assert deemph.steady_holds(1, 25, 20, "nominal") == (first, first)
    assert deemph.steady_holds(5, 25, 20, "nominal") == (first, first)
    assert deemph.steady_holds(5, 42, 27, "weak") == (first, first)
    assert deemph.steady_holds(2, 25, 20, "nominal") == (first, second)
    assert deemph.steady_holds(16, 25, 20, "nominal") == (first, second)
    # strong setting 5 repeats setting 4's split row
    assert deemph.steady_holds(5, 8, 8, "strong") == (short, short)
    with pytest.raises(ValueError):
        deemph.steady_holds(17, 25, 20, "nominal")


def test_settled_states_hold_transitions_at_setting_0_only():
    states, holds = deemph.settled_states(25, 20, "weak")
    labels = list(states)
    assert labels[:4] == ["k0_steady_high", "k0_steady_low", "k0_transition_high", "k0_transition_low"]
    assert len(labels) == 2 * len(table.SETTINGS) + 2
    for k in table.SETTINGS[1:]:
        position = labels.index(f"k{k}_steady_high")
        assert labels[position + 1] == f"k{k}_steady_low"
        assert f"k{k}_transition_high" not in states
        assert states[f"k{k}_steady_high"] == State(1, 1, k, 25, 20, track="weak")
        assert states[f"k{k}_steady_low"] == State(0, 0, k, 25, 20, track="weak")
        assert (holds[f"k{k}_steady_high"], holds[f"k{k}_steady_low"]) == deemph.steady_holds(k, 25, 20, "weak")
    assert states["k0_transition_high"] == State(1, 0, 0, 25, 20, track="weak")
    assert states["k0_transition_low"] == State(0, 1, 0, 25, 20, track="weak")
    assert set(holds) == {label for label in labels if "steady" in label}


def test_setting_levels_take_setting_0_transitions():
    found = {"k0_transition_high": {"vp": 0.9, "vn": 0.3}, "k0_transition_low": {"vp": 0.3, "vn": 0.9},
             "k0_steady_high": {"vp": 0.8, "vn": 0.4}, "k0_steady_low": {"vp": 0.4, "vn": 0.8},
             "k7_steady_high": {"vp": 0.75, "vn": 0.45}, "k7_steady_low": {"vp": 0.46, "vn": 0.74}}
    levels = deemph.setting_levels(found, 7)
    assert levels == pytest.approx({"transition_high": 0.6, "transition_low": -0.6,
                                    "steady_high": 0.3, "steady_low": -0.28})
    assert deemph.setting_db(levels)["low"] == pytest.approx(20 * math.log10(0.28 / 0.6), abs=1e-12)
    assert deemph.setting_levels(found, 0)["steady_high"] == pytest.approx(0.4)
    with pytest.raises(deemph.DeemphError):
        deemph.setting_levels(found, 8)
    del found["k0_transition_low"]
    with pytest.raises(deemph.DeemphError):
        deemph.setting_levels(found, 7)


def test_shunt_ratio_known_levels():
    # 200 ohm drive leg against 200 ohm to 0.6 V, and 250 ohm shunt legs in 200 + 250 + 250 + 200 ohm
    vdd = 1.2
    drive = {"vp": 0.6 + 0.6 * 200 / 400, "vn": 0.3}
    current = vdd / 900
    shunt = {"vp": vdd - 200 * current, "vn": 200 * current}
    ratio, r_drive, r_shunt = deemph.shunt_ratio(drive, shunt, vdd)
    assert r_drive == pytest.approx(200)
    assert r_shunt == pytest.approx(250)
    assert ratio == pytest.approx(1.25)
    with pytest.raises(deemph.DeemphError):
        deemph.shunt_ratio({"vp": 0.5, "vn": 0.3}, shunt, vdd)


STANDIN_CODES = {"pu": 25, "pd": 20, "track": "nominal"}


def test_deemph_bench_on_the_standin():
    result, per_setting, isolated = deemph.run("tt", folder("deemph"), files=[STANDIN], cells=[],
                                               codes=STANDIN_CODES)
    assert result["error_db"] == pytest.approx(0, abs=0.005)
    assert result["deepest_db"] == pytest.approx(6.0206, abs=0.005)
    assert result["step_db"] == pytest.approx(table.nominal_db(15) - table.nominal_db(16), abs=1e-3)
    assert result["s8_shunt_to_drive"] == pytest.approx(1.0, abs=0.01)
    assert (result["pu_code"], result["pd_code"], result["track"]) == (25, 20, 0)
    # the stand-in switches at once, so an isolated bit reads its setting's own level
    assert set(isolated) == set(deemph.ISOLATED_SETTINGS)
    assert result["isolated_error_db"] == pytest.approx(0, abs=0.005)
    assert isolated[16]["low"] == pytest.approx(table.nominal_db(16), abs=0.005)
    assert result["pu_ohm"] == pytest.approx(50, abs=0.05)
    assert result["pd_ohm"] == pytest.approx(50, abs=0.05)
    # the settled run's enables step with the lines' edge, and s8's two states share one run
    deck = (RUNS / "deemph" / "settings.sp").read_text()
    assert ".option noopiter" in deck.splitlines()
    shunt = next(line for line in deck.splitlines() if line.startswith("vs_s8_shunt "))
    times = [float(value) for value in re.findall(r"([0-9.]+)p ", shunt)]
    assert times[2] - times[1] == pytest.approx(deemph.SETTLED_PIN_EDGE * 1e12)
    assert "pwl(" in (RUNS / "deemph" / "s8" / "s8.sp").read_text().split("vholdp holdp 0 ")[1].split()[0]


def test_deemph_bench_takes_zqcals_codes_and_a_half_shunted_bit_fails(monkeypatch):
    asked = []

    def codes(corner, where):
        asked.append(corner)
        return {"pu": 25, "pd": 20, "track": "weak", "cpu": 1.0}

    def half_shunted(corner, where, setup, pu, pd, track=None, settings=deemph.ISOLATED_SETTINGS, **kwargs):
        assert (pu, pd, track) == (25, 20, "weak")
        levels = {k: {p: (0.6, 0.6 * 10 ** (table.nominal_db(k) / 20)) for p in deemph.POLARITIES}
                  for k in settings}
        # setting 16 with s8 and s4 open: 80 ohm pads at -4.2 dB, on the low polarity only
        if 16 in levels:
            levels[16]["low"] = (0.6, 0.6 * 10 ** (-4.2 / 20))
        return levels, 0.0

    monkeypatch.setattr(deemph.calibration, "codes", codes)
    monkeypatch.setattr(deemph, "isolated_run", half_shunted)
    result, _, isolated = deemph.run("tt", folder("deemph_weak"), files=[STANDIN], cells=[])
    assert asked == ["tt"]
    assert result["track"] == 2
    assert result["isolated_setting"] == 16
    assert result["isolated_db"] == pytest.approx(-4.2, abs=1e-9)
    assert result["isolated_error_db"] == pytest.approx(-4.2 - table.nominal_db(16), abs=1e-9)
    # the stand-in's settled levels follow the weak rows, which sit up to a row deeper than nominal
    weak = max(abs(table.nominal_db(k, "weak") - table.nominal_db(k)) for k in table.SETTINGS)
    assert result["settled_error_db"] == pytest.approx(weak, abs=0.005)
    assert result["error_db"] == result["isolated_error_db"] > result["settled_error_db"]


# isolated non-transition bits

def isolated_record(stream, level_of, delay=700e-12, edge=40e-12, step=1e-12, end=None):
    """Differential pad of a stream: each bit at level_of(bit index, transition) signed by the data,
    reached by a linear edge that crosses zero delay after its source edge (centred there when the
    sign holds)."""
    times, values = [0.0], []
    previous = None
    for index, bit in enumerate(stream):
        transition = index > 0 and bit != stream[index - 1]
        value = (1 if bit else -1) * level_of(index, transition)
        if previous is None:
            values.append(value)
        else:
            at = deemph.edge_time(index) + delay
            start = at - edge * previous / (previous - value) if previous * value < 0 else at - edge / 2
            times += [start, start + edge]
            values += [previous, value]
        previous = value
    end = end or deemph.edge_time(len(stream))
    times.append(end)
    values.append(previous)
    time = np.arange(0.0, end, step)
    return time, np.interp(time, times, values)


def block_levels(settings, high, low, transition=0.6):
    """level_of for isolated_record: the non-transition level of each setting's block from high and low."""
    def level_of(index, is_transition):
        if is_transition:
            return transition
        block = (index - deemph.ISOLATED_LEAD) // deemph.BLOCK
        block = min(max(block, 0), len(settings) - 1)
        stream = deemph.isolated_stream(len(settings))
        return (high if stream[index] else low)[settings[block]]
    return level_of


def test_isolated_levels_of_a_known_record():
    settings = [4, 16]
    stream = deemph.isolated_stream(len(settings))
    high = {4: 0.45, 16: 0.3}
    low = {4: 0.48, 16: 0.36}
    time, pad = isolated_record(stream, block_levels(settings, high, low))
    levels = deemph.isolated_levels(deemph.isolated_pairs(time, pad, stream), stream, settings)
    assert levels[16]["high"] == pytest.approx((0.6, 0.3), abs=1e-9)
    assert levels[16]["low"] == pytest.approx((0.6, 0.36), abs=1e-9)
    assert levels[4]["high"] == pytest.approx((0.6, 0.45), abs=1e-9)
    found = deemph.isolated_db(levels)
    assert found[16]["high"] == pytest.approx(-6.0206, abs=1e-4)
    assert found[16]["low"] == pytest.approx(20 * math.log10(0.6), abs=1e-9)


def first_crossing_delay(time, pad, stream):
    first = next(n for n in range(1, len(stream)) if stream[n] != stream[n - 1])
    return deemph.wave.crossings(time, pad, 0.0)[0] - deemph.edge_time(first)


def test_isolated_delay_from_the_bits_sent():
    # de-emphasised pads (0.6 V transitions, 0.3 V isolated bits) under 1 UI and near 3 UI late
    settings = [16]
    stream = deemph.isolated_stream(1)
    for delay in (300e-12, 1190e-12):
        time, pad = isolated_record(stream, block_levels(settings, {16: 0.3}, {16: 0.3}), delay=delay)
        assert deemph.pad_delay(time, pad, stream) == pytest.approx(delay, abs=1e-12)
        assert first_crossing_delay(time, pad, stream) == pytest.approx(delay, abs=1e-12)
        pairs = deemph.isolated_pairs(time, pad, stream)
        assert pairs
        assert all(pairs[bit][1:] == pytest.approx((0.6, 0.3), abs=1e-9) for bit in pairs)
    # on a record of ngspice's kind, 20 ps apart between edges and 1 ps on them
    time, pad = isolated_record(stream, block_levels(settings, {16: 0.3}, {16: 0.3}), delay=640e-12)
    keep = (np.arange(time.size) % 20 == 0) | (np.abs(pad) < 0.58)
    assert deemph.pad_delay(time[keep], pad[keep], stream) == pytest.approx(640e-12, abs=1e-12)


def test_isolated_levels_at_the_largest_delay(monkeypatch):
    # a driver whose pads do not follow the bits can put the correlation's best lag on its 4 UI end,
    # and the tail must still hold both pairs of the last block read there
    settings = [8, 16]
    stream = deemph.isolated_stream(len(settings))
    time, pad = isolated_record(stream, block_levels(settings, {8: 0.45, 16: 0.3}, {8: 0.42, 16: 0.33}))
    monkeypatch.setattr(deemph, "pad_delay", lambda *args: 4 * deemph.UI)
    levels = deemph.isolated_levels(deemph.isolated_pairs(time, pad, stream), stream, settings)
    assert set(levels) == {8, 16} and all(set(levels[s]) == {"high", "low"} for s in settings)


def test_isolated_pads_against_the_data_give_levels():
    settings = [8, 16]
    stream = deemph.isolated_stream(len(settings))

    # s15 against the rest: 50 mV with the data on transition bits, 200 mV against it on the others,
    # so the pads look like the data one UI early and cross where the data has no edge. The steady
    # lead-in has no such crossing, which moves the best lag by 4 ps.
    def against(index, transition):
        return 0.05 if transition else -0.2
    time, pad = isolated_record(stream, against)
    assert deemph.pad_delay(time, pad, stream) == pytest.approx(700e-12 - deemph.UI, abs=5e-12)
    levels = deemph.isolated_levels(deemph.isolated_pairs(time, pad, stream), stream, settings)
    for setting in settings:
        for polarity in deemph.POLARITIES:
            assert levels[setting][polarity] == pytest.approx((0.2, 0.05), abs=1e-9)

    # pads the wrong way round read as data 2 UI late
    good = block_levels(settings, {8: 0.45, 16: 0.3}, {8: 0.45, 16: 0.3})
    time, pad = isolated_record(stream, good)
    assert deemph.pad_delay(time, -pad, stream) == pytest.approx(700e-12 + 2 * deemph.UI, abs=1e-12)
    assert set(deemph.isolated_levels(deemph.isolated_pairs(time, -pad, stream), stream, settings)) == {8, 16}

    # a transition bit that never crosses, and a glitch through zero late in the next transition bit
    stuck = pad.copy()
    start = deemph.edge_time(10) + 700e-12
    stuck[(time > start - 0.6 * deemph.UI) & (time < start + 1.6 * deemph.UI)] = 0.3
    stuck[(time > start + 2.8 * deemph.UI) & (time < start + 2.85 * deemph.UI)] *= -1
    pairs = deemph.isolated_pairs(time, stuck, stream)
    assert pairs[10][1:] == pytest.approx((0.3, 0.3), abs=1e-9)
    assert pairs[12][1:] == pytest.approx((0.6, 0.3), abs=1e-9)

    # a level against the data is kept with its sign, and only the dB refuses it
    pairs = deemph.isolated_pairs(time, pad, stream)
    bit = deemph.block_start(0) + deemph.SKIP
    assert stream[bit] == 0
    pairs[bit] = (pairs[bit][0], pairs[bit][1], -0.3)
    found = deemph.isolated_levels(pairs, stream, settings)
    assert found[8]["low"] == pytest.approx((0.6, -0.3), abs=1e-9)
    assert found[8]["high"] == pytest.approx((0.6, 0.45), abs=1e-9)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_db(found)


def test_isolated_bits_refuse_missing_or_garbled_records():
    settings = [8, 16]
    stream = deemph.isolated_stream(len(settings))
    good = block_levels(settings, {8: 0.45, 16: 0.3}, {8: 0.45, 16: 0.3})
    time, pad = isolated_record(stream, good)
    bad = pad.copy()
    bad[100] = np.nan
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time, bad, stream)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time[::-1], pad, stream)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time, pad[:-1], stream)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time[:1], pad[:1], stream)
    # dead pads have no correlation peak
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time, np.zeros_like(pad), stream)
    # a stream with one transition, or one that is not bits
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time, pad, np.array([0] * 10 + [1] * 26))
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_pairs(time, pad, 2 * stream)
    # a record that ends inside the last block leaves it without its bits
    short = time < deemph.edge_time(deemph.block_start(1) + 3)
    pairs = deemph.isolated_pairs(time[short], pad[short], stream)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_levels(pairs, stream, settings)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_db({16: {"high": (0.6, 0.3)}})


def test_isolated_worst_setting_in_both_orders():
    nominal = {k: {p: table.nominal_db(k) for p in deemph.POLARITIES} for k in deemph.ISOLATED_SETTINGS}
    for worse, better in ((16, 12), (12, 16)):
        values = {k: dict(v) for k, v in nominal.items()}
        values[worse]["low"] = table.nominal_db(worse) + 1.2
        values[better]["high"] = table.nominal_db(better) + 0.7
        found = deemph.isolated_figures(values)
        assert found["isolated_setting"] == worse
        assert found["isolated_error_db"] == pytest.approx(1.2, abs=1e-9)
        assert found["isolated_db"] == pytest.approx(table.nominal_db(worse) + 1.2, abs=1e-9)
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_figures({})


def test_isolated_parts_split_in_order():
    assert deemph.isolated_parts(range(1, 17), 2) == [list(range(1, 9)), list(range(9, 17))]
    assert deemph.isolated_parts([1, 2, 3, 4, 5], 2) == [[1, 2, 3], [4, 5]]
    assert deemph.isolated_parts([7, 3], 4) == [[7], [3]]
    assert deemph.isolated_parts([], 2) == []
    with pytest.raises(deemph.DeemphError):
        deemph.isolated_parts([1, 2], 0)


def test_isolated_runs_cover_every_setting_once(monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", "1")
    asked = []

    def isolated_run(corner, where, setup, pu, pd, track=None, settings=(), **kwargs):
        asked.append((Path(where).name, list(settings)))
        return {k: {p: (0.6, 0.3 + 0.01 * k) for p in deemph.POLARITIES} for k in settings}, 10.0 + settings[-1]

    monkeypatch.setattr(deemph, "isolated_run", isolated_run)
    tasks = deemph.isolated_tasks("tt", folder("isolated_parts"), None, 25, 20, "weak")
    levels, cpu = deemph.isolated_of(deemph.parallel.run(tasks), tasks)
    assert asked == [("isolated_1_4", [1, 2, 3, 4]), ("isolated_5_8", [5, 6, 7, 8]),
                     ("isolated_9_12", [9, 10, 11, 12]), ("isolated_13_16", [13, 14, 15, 16])]
    assert sorted(levels) == list(deemph.ISOLATED_SETTINGS)
    assert levels[12]["high"] == (0.6, pytest.approx(0.42))
    assert cpu == pytest.approx(14.0 + 18.0 + 22.0 + 26.0)


# return loss

def port_voltage(frequency, impedance):
    return impedance / (impedance + rloss.REFERENCE_OHM)


def test_return_loss_known_loads():
    frequency = np.linspace(rloss.START, rloss.STOP, 126)
    # 100 ohm in parallel with the 100 fF that two 200 fF pad capacitors make across the pads
    matched = 100 / (1 + 1j * 2 * np.pi * frequency * 100e-15 * 100)
    loss, at = rloss.return_loss(frequency, port_voltage(frequency, matched))
    x = 2 * np.pi * rloss.STOP * 100e-15 * 100
    assert loss == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-6)
    assert at == pytest.approx(rloss.STOP)
    # 60 ohm reflects 0.25 at every frequency: 12.04 dB
    loss, _ = rloss.return_loss(frequency, port_voltage(frequency, np.full(frequency.size, 60.0)))
    assert loss == pytest.approx(12.0412, abs=1e-4)
    assert abs(rloss.impedance(port_voltage(1.0, 60.0))) == pytest.approx(60.0)


def test_worst_state_in_both_orders():
    assert rloss.worst_state({"drive": (14.0, 1e9), "shunt": (11.0, 1.2e9)}) == "shunt"
    assert rloss.worst_state({"shunt": (14.0, 1e9), "drive": (11.0, 1.2e9)}) == "drive"
    with pytest.raises(rloss.ReturnLossError):
        rloss.worst_state({})


def test_return_loss_refuses_short_or_garbled_sweeps():
    frequency = np.linspace(rloss.START, 1.0e9, 100)
    good = port_voltage(frequency, np.full(frequency.size, 60.0))
    with pytest.raises(rloss.ReturnLossError):
        rloss.return_loss(frequency, good)
    frequency = np.linspace(rloss.START, rloss.STOP, 100)
    good = port_voltage(frequency, np.full(frequency.size, 60.0))
    bad = good.copy()
    bad[4] = np.nan
    with pytest.raises(rloss.ReturnLossError):
        rloss.return_loss(frequency, bad)
    with pytest.raises(rloss.ReturnLossError):
        rloss.return_loss(frequency[::-1], good)
    with pytest.raises(rloss.ReturnLossError):
        rloss.return_loss(frequency, good[:-1])
    # an active port (a pad voltage above the source's) is not a load
    with pytest.raises(rloss.ReturnLossError):
        rloss.return_loss(frequency, np.full(frequency.size, 1.2 + 0j))


def test_rloss_bench_on_the_standin():
    result, worst = rloss.run("tt", folder("rloss"), files=[STANDIN], cells=[], codes=STANDIN_CODES)
    x = 2 * np.pi * rloss.STOP * 100e-15 * 100
    assert result["return_loss_db"] == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-3)
    assert result["shunt_high_zdiff_ohm"] == pytest.approx(100, abs=0.01)
    assert (result["pu_code"], result["pd_code"], result["track"]) == (25, 20, 0)
    assert ".option noopiter" in (RUNS / "rloss" / "rloss.sp").read_text().splitlines()


def test_rloss_bench_takes_zqcals_codes(monkeypatch):
    monkeypatch.setattr(rloss.calibration, "codes", lambda corner, where: {"pu": 25, "pd": 20, "track": "strong"})
    result, _ = rloss.run("tt", folder("rloss_strong"), files=[STANDIN], cells=[])
    assert (result["pu_code"], result["pd_code"], result["track"]) == (25, 20, 1)
    monkeypatch.setattr(rloss.calibration, "codes", lambda corner, where: {"pu": 25, "pd": 20, "track": "nokit"})
    with pytest.raises(rloss.ReturnLossError):
        rloss.run("tt", folder("rloss_unknown"), files=[STANDIN], cells=[])


# supply charge

def test_bit_charges_of_known_currents():
    time = np.linspace(0, 10 * UI, 4001)
    current = np.full(time.size, 5e-3)
    starts = np.arange(0, 9) * UI + 0.123 * UI
    assert supply.bit_charges(time, current, starts) == pytest.approx(np.full(9, 2e-12), rel=1e-9)
    # a ramp of 1 mA/ns integrates to the window's mid-time current times the UI
    ramp = 1e6 * time
    charges = supply.bit_charges(time, ramp, starts)
    assert charges == pytest.approx(1e6 * (starts + UI / 2) * UI, rel=1e-9)


def test_bit_charges_refuse_bad_records():
    time = np.linspace(0, 10 * UI, 101)
    current = np.ones_like(time)
    with pytest.raises(supply.SupplyError):
        supply.bit_charges(time, current, [9.5 * UI])
    with pytest.raises(supply.SupplyError):
        supply.bit_charges(time, current[:-1], [UI])
    bad = current.copy()
    bad[3] = np.inf
    with pytest.raises(supply.SupplyError):
        supply.bit_charges(time, bad, [UI])
    with pytest.raises(supply.SupplyError):
        supply.bit_charges(time[::-1], current, [UI])


def test_classes_of_a_known_stream():
    stream = np.array([0, 0, 1, 0, 0, 0, 1, 1])
    names = supply.classify(stream, np.arange(2, 8))
    assert list(names) == ["transition_after_steady", "transition_after_transition", "steady_after_transition",
                           "steady_after_steady", "transition_after_steady", "steady_after_transition"]
    with pytest.raises(supply.SupplyError):
        supply.classify(stream, np.arange(1, 8))


def synthetic_supply(stream, base, extra, vdd=1.2, delay=850e-12, lag=0.0):
    """The data line at the driver lag behind its bits, pads that follow it after delay, and a vddtx
    current of base plus a 40 ps triangle of charge extra centred on each pad crossing."""
    time = np.arange(0, (len(stream) + 1) * UI, 1e-12)
    line_time, line_value = supply_edges(stream, vdd)
    line = np.interp(time, line_time + lag, line_value)
    pad_time, pad_value = supply_edges(stream, 0.6)
    pad = np.interp(time, pad_time + lag + delay, pad_value - 0.3)
    current = np.full(time.size, base)
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            centre = index * UI + lag + delay
            current += extra / 20e-12 * np.clip(1 - np.abs(time - centre) / 20e-12, 0, None)
    return {"time": time, "v(data)": line, "v(txp)": 0.6 + pad / 2, "v(txn)": 0.6 - pad / 2, "i(vvddtx)": -current}


def supply_edges(stream, vdd):
    times, values = [0.0], [vdd * stream[0]]
    for index in range(1, len(stream)):
        if stream[index] != stream[index - 1]:
            times += [index * UI - 20e-12, index * UI + 20e-12]
            values += [vdd * stream[index - 1], vdd * stream[index]]
    times.append((len(stream) + 1) * UI)
    values.append(vdd * stream[-1])
    return np.array(times), np.array(values)


def test_ripple_of_a_known_supply():
    stream = supply.pattern()
    data = synthetic_supply(stream, 7e-3, 0.5e-12)
    found = supply.measure(data, stream, 1.2)
    steady = 7e-3 * UI
    transition = steady + 0.5e-12
    compared = stream[supply.SETTLE_BITS:supply.SETTLE_BITS + supply.COMPARE_BITS + 1]
    count = int(np.sum(compared[1:] != compared[:-1]))
    mean = (count * transition + (supply.COMPARE_BITS - count) * steady) / supply.COMPARE_BITS
    assert count == 64
    assert found["mean"] == pytest.approx(mean, rel=1e-4)
    assert found["transition_after_steady"] == pytest.approx(transition, rel=1e-4)
    assert found["steady_after_transition"] == pytest.approx(steady, rel=1e-4)
    # 64 transitions in 127 bits put the mean just below the middle, so the steady bits are farthest
    assert found["ripple_pct"] == pytest.approx((mean - steady) / mean * 100, rel=1e-4)


def test_ripple_picks_the_largest_distance_in_both_orders():
    classes = np.array(list(supply.CLASSES) * 40)
    charges = np.full(classes.size, 3e-12)
    charges[5] = 3.3e-12
    charges[9] = 2.55e-12
    mean = charges.mean()
    found = supply.ripple(charges, classes)
    assert found["ripple_pct"] == pytest.approx((mean - 2.55e-12) / mean * 100)
    charges[5], charges[9] = 3.45e-12, 2.8e-12
    mean = charges.mean()
    assert supply.ripple(charges, classes)["ripple_pct"] == pytest.approx((3.45e-12 - mean) / mean * 100)


def test_ripple_refuses_short_or_incomplete_runs():
    classes = np.array(list(supply.CLASSES) * 40)
    with pytest.raises(supply.SupplyError):
        supply.ripple(np.full(100, 3e-12), classes[:100])
    with pytest.raises(supply.SupplyError):
        supply.ripple(np.full(160, 3e-12), np.array([supply.CLASSES[0]] * 160))
    with pytest.raises(supply.SupplyError):
        supply.ripple(np.full(160, -3e-12), classes)


def test_supply_windows_follow_the_pads():
    stream = supply.pattern()
    data = synthetic_supply(stream, 7e-3, 0.5e-12, delay=700e-12)
    starts, delay = supply.windows(data, 1.2, 4, 10)
    assert delay == pytest.approx(700e-12, abs=1e-12)
    assert starts[0] == pytest.approx(4 * UI + 700e-12 - supply.LEAD, abs=1e-12)


@pytest.mark.parametrize("lag", [-5e-12, 0.0, 90e-12, 190e-12])
def test_supply_windows_place_the_data_line_lag(lag):
    stream = supply.pattern()
    data = synthetic_supply(stream, 7e-3, 0.5e-12, delay=700e-12, lag=lag)
    starts, delay = supply.windows(data, 1.2, 4, 10)
    assert delay == pytest.approx(700e-12, abs=1e-12)
    assert starts == pytest.approx(np.arange(4, 14) * UI + lag + 700e-12 - supply.LEAD, abs=1e-12)

    # each window keeps its own bit, so the classes are those of a line without lag
    found = supply.measure(data, stream, 1.2)
    assert found["transition_after_steady"] == pytest.approx(7e-3 * UI + 0.5e-12, rel=1e-4)
    assert found["steady_after_transition"] == pytest.approx(7e-3 * UI, rel=1e-4)


@pytest.mark.parametrize("lag", [-15e-12, -150e-12, 210e-12, 385e-12])
def test_supply_windows_refuse_a_lag_they_cannot_place(lag):
    data = synthetic_supply(supply.pattern(), 7e-3, 0.5e-12, delay=700e-12, lag=lag)
    with pytest.raises(supply.SupplyError, match="outside the -10 to 200 ps that the windows can place"):
        supply.windows(data, 1.2, 4, 10)


def test_supply_windows_refuse_a_garbled_record():
    data = synthetic_supply(supply.pattern(), 7e-3, 0.5e-12, delay=700e-12, lag=90e-12)
    line = data["v(data)"].copy()
    line[5000] = np.nan
    with pytest.raises(supply.wave.WaveformError, match="not finite"):
        supply.windows(dict(data, **{"v(data)": line}), 1.2, 4, 10)
    backwards = {name: values[::-1] for name, values in data.items()}
    with pytest.raises(supply.wave.WaveformError, match="time runs backwards"):
        supply.windows(backwards, 1.2, 4, 10)
    with pytest.raises(KeyError):
        supply.windows({name: values for name, values in data.items() if name != "v(txn)"}, 1.2, 4, 10)


def test_supply_windows_need_data_edges_and_a_late_pad():
    stream = supply.pattern()
    data = synthetic_supply(stream, 7e-3, 0.5e-12)
    flat = dict(data, **{"v(data)": np.zeros_like(data["time"])})
    with pytest.raises(supply.SupplyError):
        supply.windows(flat, 1.2, 2, 10)
    early = synthetic_supply(stream, 7e-3, 0.5e-12, delay=-300e-12)
    with pytest.raises(supply.SupplyError):
        supply.windows(early, 1.2, 2, 10)


def test_supply_bench_on_the_standin(tmp_path, monkeypatch):
    # The table's setting 16 draws the same DC current on every bit, so a copy with an s = 1/4 row
    # (s4 split-up against s2a and s2b) makes the stand-in draw 6.0 mA on transition bits and 7.5 mA
    # on others, plus 60 uA of divider, with no delay. A window opens LEAD ahead of its bit, and the
    # pad capacitance adds a little to the first bit after each change of level.
    rows = [table.word(row) for track in table.TRACKS for row in table.load()[track]]
    rows[16] = "001_010_011_100_100_001"
    monkeypatch.setattr(table, "TABLE", tmp_path / "table.mem")
    table.TABLE.write_text("\n".join(rows) + "\n")
    # the stand-in has no replica, so the codes are its own 50 ohm pair
    result = supply.run("tt", folder("supply"), files=[STANDIN], cells=[],
                        codes={"pu": 25, "pd": 20, "track": "nominal"})
    assert result["bits"] == prbs.period(7)
    after_steady = (6.06e-3 * (UI - supply.LEAD) + 7.56e-3 * supply.LEAD) * 1e12
    assert result["transition_after_steady_pc"] == pytest.approx(after_steady, rel=0.03)
    assert result["steady_after_steady_pc"] == pytest.approx(7.56e-3 * UI * 1e12, rel=0.03)
    assert 8 < result["ripple_pct"] < 13
    assert (result["pu_code"], result["pd_code"], result["track"]) == (25, 20, 0)
    table_code = balance.code(16, "nominal")
    assert tuple(result[f"balance_{name}"] for name in balance.CLASSES) == table_code
    assert result["balance_from_table"] == 1
    assert result["worst_bit_history"] in (0, 1, 10, 11, 100, 101, 110, 111)


# energy

def test_energy_of_known_currents():
    import energy
    time = np.linspace(0, 20e-9, 20001)
    ripple = 1e-3 * np.sin(2 * np.pi * time / 1.6e-9)
    currents = {"clocks": -0.8e-3 + ripple, "serializer": np.full(time.size, -0.4e-3),
                "driver_logic": np.full(time.size, -5e-3), "output_stage": np.full(time.size, -7e-3)}
    # whole periods of the ripple, so it averages out
    powers = energy.mean_power(time, currents, 1.2, 3.2e-9, 3.2e-9 + 8 * 1.6e-9)
    assert powers["clocks"] == pytest.approx(0.96e-3, rel=1e-4)
    assert powers["output_stage"] == pytest.approx(8.4e-3, rel=1e-9)
    # 13.2 mA from 1.2 V at 2.5 Gb/s
    assert energy.pj_per_bit(powers) == pytest.approx(13.2e-3 * 1.2 / 2.5e9 * 1e12, rel=1e-4)


def test_energy_parts_tile_consecutive_bits():
    import energy
    from sst_tx import prbs
    bits_a_part = energy.BITS_A_PART
    assert energy.PARTS * bits_a_part == energy.MEASURE_WORDS * 16
    first = 40
    whole = prbs.prbs(lane.VICTIM[0], first + energy.PARTS * bits_a_part + 16, lane.VICTIM[1])
    parts = [energy.part_pattern(12, index * bits_a_part) for index in range(energy.PARTS)]
    windows = np.concatenate([part[first:first + bits_a_part] for part in parts])
    assert energy.PARTS * bits_a_part >= 127
    assert np.array_equal(windows, whole[first:first + energy.PARTS * bits_a_part])
    # a part one bit off the lane words would break the 8:1 framing
    with pytest.raises(energy.EnergyError):
        energy.part_pattern(12, 3)


def test_energy_refuses_missing_or_wrong_records():
    import energy
    time = np.linspace(0, 20e-9, 2001)
    currents = {name: np.full(time.size, -1e-3) for name in energy.DOMAINS}
    with pytest.raises(energy.EnergyError):
        energy.mean_power(time, currents, 1.2, 10e-9, 25e-9)
    del currents["serializer"]
    with pytest.raises(energy.EnergyError):
        energy.mean_power(time, currents, 1.2, 1e-9, 5e-9)
    currents["serializer"] = np.full(time.size, 1e-3)
    with pytest.raises(energy.EnergyError):
        energy.mean_power(time, currents, 1.2, 1e-9, 5e-9)
    currents["serializer"] = np.full(time.size - 1, -1e-3)
    with pytest.raises(energy.EnergyError):
        energy.mean_power(time, currents, 1.2, 1e-9, 5e-9)


PREDRIVER_CELLS = """.subckt tx_predrv_trim pu pdb u d vdd vss
xm1 u pu vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 u pu vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt tx_predrv_trim8 pu pdb sh shb u d sn sp vdd vss
xm1 u pu vdd vdd sg13_lv_pmos w=1u l=0.13u
xm2 u pu vss vss sg13_lv_nmos w=0.5u l=0.13u
xm3 sp sh vdd vdd sg13_lv_pmos w=1u l=0.13u
xm4 sp sh vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt tx_predrv_trim4 pu pdb sh shb u d sn sp vdd vss
xm1 u pu vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3 sn shb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt tx_predrv_fixed pu pdb sh shb u d sn sp vdd vss
xm1 u pu vdd vdd sg13_lv_pmos w=1u l=0.13u
xm3 sp sh vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5 d pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
"""


def test_predriver_vectors_split_data_and_shunt_chains():
    import energy
    data, shunt = energy.predriver_vectors(PREDRIVER_CELLS)
    # 15, 8 and 4 once a pad, the three fixed segments once a pad each: a data PMOS in each
    assert len(data) == 2 * 6 and len(shunt) == 2 * 5
    assert "@n.xtop.xdrv.xp15.xm1.nsg13_lv_pmos[ids]" in data
    assert "@n.xtop.xdrv.xn2b.xm3.nsg13_lv_pmos[ids]" in shunt
    assert not set(data) & set(shunt)
    assert not any(".xp15." in vector or ".xn15." in vector for vector in shunt)


def test_predriver_vectors_refuse_a_missing_cell_or_a_misfiled_chain():
    import energy
    with pytest.raises(energy.EnergyError):
        energy.predriver_vectors(PREDRIVER_CELLS.replace("tx_predrv_trim4", "tx_other"))
    # a shunt chain in the unshunted pre-driver would be counted as data
    planted = PREDRIVER_CELLS.replace("xm2 u pu vss vss sg13_lv_nmos w=0.5u l=0.13u\n.ends\n.subckt tx_predrv_trim8",
                                      "xm9 sp sh vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n.subckt tx_predrv_trim8", 1)
    with pytest.raises(energy.EnergyError):
        energy.predriver_vectors(planted)


def test_predriver_vectors_of_the_driver_netlist():
    import energy
    text = "\n".join(spice.cell_netlist(cell).read_text() for cell in energy.PREDRIVERS)
    data, shunt = energy.predriver_vectors(text)
    assert data and shunt and not set(data) & set(shunt)
    assert {vector.split(".")[3] for vector in shunt} == {f"x{pad}{seg}" for pad in "pn" for seg in ("8", "4", "2a", "2b", "1")}


METERED_PARENT = """* a parent of two pre-drivers and a balance set
.subckt tx_driver a b vdd vddtx vss
xp1 a u1 vdd vss tx_predrv_fixed
xp2 b u2 vdd
+ vss tx_predrv_fixed
xbal a b vdd vddtx vss tx_balance
rload u1 vdd 1k
.ends tx_driver
"""
METERED_CELLS = {"tx_predrv_fixed": ["in", "out", "vdd", "vss"], "tx_balance": ["cls", "b0", "vdd", "vddtx", "vss"]}


def test_metered_copy_moves_each_supply_pin_behind_its_meter():
    import energy
    groups = {"pre": (("tx_predrv_fixed",), "vdd", "vdd_pre"), "legs": (("tx_balance",), "vddtx", "vddtx_bal")}
    lines = energy.metered(METERED_PARENT, "tx_driver", groups, METERED_CELLS).splitlines()
    assert "xp1 a u1 vdd_pre vss tx_predrv_fixed" in lines and "xp2 b u2 vdd_pre vss tx_predrv_fixed" in lines
    assert "xbal a b vdd vddtx_bal vss tx_balance" in lines
    # the load on vdd stays, and the meters sit inside the subcircuit ahead of .ends
    assert "rload u1 vdd 1k" in lines
    assert lines[-3:] == ["rmeas_pre vdd vdd_pre 0.001", "rmeas_legs vddtx vddtx_bal 0.001", ".ends tx_driver"]
    assert energy.meter_names("xtop.xdrv", groups) == {"pre": "@r.xtop.xdrv.rmeas_pre[i]",
                                                       "legs": "@r.xtop.xdrv.rmeas_legs[i]"}


def test_metered_copy_refuses_a_missing_cell_or_split_nets():
    import energy
    groups = {"pre": (("tx_predrv_fixed",), "vdd", "vdd_pre")}
    with pytest.raises(energy.EnergyError):
        energy.metered(METERED_PARENT.replace("tx_predrv_fixed", "tx_other"), "tx_driver", groups, METERED_CELLS)
    with pytest.raises(energy.EnergyError):
        energy.metered(METERED_PARENT.replace("xp2 b u2 vdd", "xp2 b u2 vdd_other"), "tx_driver", groups,
                       METERED_CELLS)
    with pytest.raises(energy.EnergyError):
        energy.metered(METERED_PARENT, "tx_top", groups, METERED_CELLS)


def test_split_power_of_known_currents():
    import energy
    time = np.linspace(0, 10e-9, 1001)
    meters = {"predrivers": "pre", "balance_logic": "bl", "balance_legs": "legs", "line": "line"}
    waves = {"pre": np.full(time.size, 5e-3), "bl": np.full(time.size, 1e-3), "legs": np.full(time.size, 2e-3),
             "line": np.full(time.size, 0.5e-3),
             "d": -1e-3 * (time > 1e-9), "s": -3e-3 * (time > 1e-9)}
    powers = {"driver_logic": 12e-3, "output_stage": 10e-3, "serializer": 1.2e-3, "clocks": 2e-3}
    parts = energy.split_power(time, waves, meters, ["d"], ["s"], powers, 1.0, 2e-9, 10e-9)
    # channel currents 1 : 3, so the shunt-gate chains take three quarters of the metered 5 mW
    assert parts["shunt_gate"] == pytest.approx(3.75e-3) and parts["predriver_data"] == pytest.approx(1.25e-3)
    assert parts["segment_logic"] == pytest.approx(6e-3)
    assert parts["balance"] == pytest.approx(3e-3) and parts["output_stage_only"] == pytest.approx(8e-3)
    assert parts["line_decode_mux"] == pytest.approx(0.5e-3) and parts["serializer_only"] == pytest.approx(0.7e-3)
    with pytest.raises(energy.EnergyError):
        energy.split_power(time, dict(waves, line=np.full(time.size, 2e-3)), meters, ["d"], ["s"], powers, 1.0,
                           2e-9, 10e-9)
    with pytest.raises(energy.EnergyError):
        energy.split_power(time, {k: v for k, v in waves.items() if k != "legs"}, meters, ["d"], ["s"], powers, 1.0,
                           2e-9, 10e-9)


def test_chain_power_refuses_currents_that_never_change():
    import energy
    time = np.linspace(0, 10e-9, 101)
    # the whole record of every vector is one value, as wrdata writes an unsaved device quantity
    held = {"a": np.full(time.size, -1e-3), "b": np.full(time.size, -2e-3)}
    with pytest.raises(energy.EnergyError, match="not saved"):
        energy.chain_power(time, held, ["a", "b"], 1.2, 0.0, 10e-9)


def test_lane_control_saves_device_quantities_ahead_of_the_transient():
    text = lane.control(1e-9, ["i(vvdd)", "@n.xtop.xdrv.xp15.xm1.nsg13_lv_pmos[ids]"], "out.txt")
    assert text.index("save i(vvdd) @n.xtop.xdrv.xp15.xm1.nsg13_lv_pmos[ids]") < next(
        index for index, line in enumerate(text) if line.startswith("tran "))
    assert not any(line.startswith("save") for line in lane.control(1e-9, ["v(txp)", "i(vvdd)"], "out.txt"))


def test_chain_power_of_known_currents():
    import energy
    time = np.linspace(0, 10e-9, 10001)
    waves = {"a": np.full(time.size, -1e-3), "b": -2e-3 * (time > 5e-9)}
    # 1 mA for the whole window and 2 mA for its second half: 2 mA mean from 1.2 V
    assert energy.chain_power(time, waves, ["a", "b"], 1.2, 0.0, 10e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert energy.chain_power(time, waves, ["b"], 1.2, 5e-9, 10e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert energy.chain_power(time, waves, ["b", "a"], 1.2, 0.0, 5e-9) == pytest.approx(1.2e-3, rel=2e-3)


def test_chain_power_refuses_missing_or_garbled_currents():
    import energy
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(energy.EnergyError):
        energy.chain_power(time, {"a": np.zeros(101)}, ["a", "b"], 1.2, 0.0, 5e-9)
    with pytest.raises(energy.EnergyError):
        energy.chain_power(time, {}, [], 1.2, 0.0, 5e-9)
    with pytest.raises(energy.EnergyError):
        energy.chain_power(time, {"a": np.full(100, -1e-3)}, ["a"], 1.2, 0.0, 5e-9)
    with pytest.raises(energy.EnergyError):
        energy.chain_power(time, {"a": np.full(101, np.nan)}, ["a"], 1.2, 0.0, 5e-9)
