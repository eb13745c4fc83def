"""Measurement code of the ZQ calibration and the replica tables, on known answers."""

import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sst_tx import replica, zcal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import zcal as bench  # noqa: E402


# comparator thresholds

def comparator(differences, offset_mv, swap):
    """Decisions of an ideal comparator with an input offset, inverted back when swapped."""
    out = []
    for difference in differences:
        inp, inn = (difference, 0.0) if not swap else (0.0, difference)
        decision = int(inp - inn > offset_mv)
        out.append(1 - decision if swap else decision)
    return out


def test_threshold_of_a_known_step():
    differences = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert zcal.threshold(differences, [0, 0, 0, 1, 1, 1]) == pytest.approx(2.5)


def test_threshold_in_any_order():
    differences = [x * 0.5 - 8 for x in range(33)]
    decisions = [int(x > -3.2) for x in differences]
    pairs = list(zip(differences, decisions))
    random.Random(3).shuffle(pairs)
    shuffled = zcal.threshold([p[0] for p in pairs], [p[1] for p in pairs])
    assert shuffled == pytest.approx(-3.25)
    assert zcal.threshold(differences, decisions) == pytest.approx(shuffled)


def test_threshold_survives_one_stray_decision():
    differences = list(range(20))
    decisions = [int(x >= 12) for x in differences]
    decisions[3] = 1
    assert zcal.threshold(differences, decisions) == pytest.approx(11.5)


@pytest.mark.parametrize("differences, decisions", [
    ([0, 1, 2, 3], [0, 0, 0, 0]),
    ([0, 1, 2, 3], [1, 1, 1, 1]),
    ([0, 1, 2], [0, 1, 1]),
    ([0, 1, 2, 3], [0, 1, 1]),
    ([0, 1, 2, 3], [0, 2, 1, 1]),
    ([0, float("nan"), 2, 3], [0, 0, 1, 1]),
    ([0, 1, 2, 3, 4, 5, 6, 7], [0, 1, 0, 1, 0, 1, 0, 1]),
])
def test_threshold_refuses_bad_decisions(differences, decisions):
    with pytest.raises(zcal.MeasureError):
        zcal.threshold(differences, decisions)


@pytest.mark.parametrize("offset_mv", [3.0, -4.5])
def test_offset_from_both_polarities(offset_mv):
    differences = [x * 0.25 - 10 for x in range(81)]
    straight = zcal.threshold(differences, comparator(differences, offset_mv, False))
    swapped = zcal.threshold(differences, comparator(differences, offset_mv, True))
    offset, residual = zcal.offsets(straight, swapped)
    assert offset == pytest.approx(offset_mv, abs=0.13)
    assert residual == pytest.approx(0.0, abs=0.13)


def test_offsets_keep_their_sign_and_order():
    assert zcal.offsets(4.0, -2.0) == pytest.approx((3.0, 1.0))
    assert zcal.offsets(-2.0, 4.0) == pytest.approx((-3.0, 1.0))
    with pytest.raises(zcal.MeasureError):
        zcal.offsets(float("nan"), 1.0)


# replica legs

def test_leg_at_balance_is_a_third_of_the_reference():
    assert zcal.leg_ohm(0.9, 1.2, 600, "pu") == pytest.approx(200)
    assert zcal.leg_ohm(0.3, 1.2, 600, "pd") == pytest.approx(200)
    assert zcal.leg_ohm(0.8, 1.2, 600, "pu") == pytest.approx(300)
    assert zcal.leg_ohm(0.4, 1.2, 600, "pd") == pytest.approx(300)


@pytest.mark.parametrize("pin, step", [(0.0, "pu"), (1.2, "pd"), (1.3, "pu"), (0.5, "up")])
def test_leg_refuses_bad_input(pin, step):
    with pytest.raises(zcal.MeasureError):
        zcal.leg_ohm(pin, 1.2, 600, step)


def test_lsb_of_known_legs():
    vdd, r_ref = 1.2, 600.0
    legs = {25: 200.0, 26: 196.0}
    pu = {code: vdd * r_ref / (r_ref + r) for code, r in legs.items()}
    pd = {code: vdd * r / (r_ref + r) for code, r in legs.items()}
    assert zcal.lsb_pct(pu, 25, vdd, r_ref, "pu") == pytest.approx(2.0)
    assert zcal.lsb_pct(pd, 25, vdd, r_ref, "pd") == pytest.approx(2.0)
    with pytest.raises(zcal.MeasureError):
        zcal.lsb_pct(pd, 25, vdd, r_ref, "pu")
    with pytest.raises(zcal.MeasureError):
        zcal.lsb_pct(pu, 63, vdd, r_ref, "pu")


def test_spare_codes():
    assert zcal.spare(26) == (26, 37)
    assert zcal.spare(0) == (0, 63)
    for code in (64, -1, True, 2.5):
        with pytest.raises(zcal.MeasureError):
            zcal.spare(code)


# worst pad

def test_worst_pad_in_both_orders():
    assert zcal.worst({"txp_pu": 48.0, "txn_pu": 53.0}, "pu") == ("txn", 53.0)
    assert zcal.worst({"txp_pu": 53.0, "txn_pu": 48.0}, "pu") == ("txp", 53.0)
    assert zcal.worst({"txp_pd": 44.0, "txn_pd": 52.0}, "pd") == ("txp", 44.0)
    assert zcal.worst({"txp_pd": 52.0, "txn_pd": 44.0}, "pd") == ("txn", 44.0)


@pytest.mark.parametrize("values, side", [
    ({"txp_pu": 50.0}, "pu"),
    ({"txp_pu": 50.0, "txn_pu": -3.0}, "pu"),
    ({"txp_pu": 50.0, "txn_pu": float("inf")}, "pu"),
    ({"txp_pu": 50.0, "txn_pu": 50.0}, "up"),
])
def test_worst_pad_refuses_bad_input(values, side):
    with pytest.raises(zcal.MeasureError):
        zcal.worst(values, side)


# bench readers

def synthetic_offset(path, vdd, offset_mv, count):
    """Waveforms in the layout of the offset deck: both comparators, swap low then high."""
    period = bench.COMP_PERIOD
    time = np.arange(0, (count + 1.5) * period, 0.5e-9)
    steps = np.floor(time / period - 0.25).clip(0, count - 1).astype(int)
    levels = np.array(bench.stairs(0.0, 8.0, count // 2) * 2)
    difference = levels[steps] * 1e-3
    index = np.floor((time - period) / period).astype(int).clip(0, count - 1)
    swapped = index >= count // 2
    seen = levels[index]
    decision = np.where(swapped, seen < -offset_mv, seen > offset_mv)
    high = np.where(decision, vdd, 0.0)
    columns = [0.75 * vdd + difference, np.full_like(time, 0.75 * vdd),
               0.25 * vdd + difference, np.full_like(time, 0.25 * vdd), high, high]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def test_decisions_read_the_offset_back(tmp_path):
    path = tmp_path / "offset.txt"
    synthetic_offset(path, 1.2, 2.2, 32)
    found = bench.decisions(path, 1.2, 1.2, 32)
    for side in ("hi", "lo"):
        differences, outs, tap_error = found[side]
        assert tap_error == pytest.approx(0.0, abs=1e-6)
        straight = zcal.threshold(differences[:16], outs[:16])
        swapped = zcal.threshold(differences[16:], [1 - out for out in outs[16:]])
        offset, residual = zcal.offsets(straight, swapped)
        assert offset == pytest.approx(2.2, abs=0.6)
        assert abs(residual) < 0.6


def test_decisions_refuse_a_short_or_garbled_run(tmp_path):
    path = tmp_path / "offset.txt"
    synthetic_offset(path, 1.2, 0.0, 32)
    with pytest.raises(bench.BenchError):
        bench.decisions(path, 1.2, 1.2, 40)
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :8])
    with pytest.raises(bench.BenchError):
        bench.decisions(path, 1.2, 1.2, 32)


def test_offset_run_ends_as_the_last_decision_is_held(tmp_path):
    text = bench.offset_deck("tt", "header.spice", "netlist.spice", 1.2, 1.2, ([0.0] * 4, [0.0] * 4),
                             ([0.0] * 4, [0.0] * 4))
    stop = float(re.search(r"^tran 20p (\S+) ", text, re.M).group(1))
    assert stop == pytest.approx(8.5 * bench.COMP_PERIOD, rel=1e-6)

    # every decision, the last one too, is read from a run that stops there
    path = tmp_path / "offset.txt"
    synthetic_offset(path, 1.2, 2.2, 32)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] <= 32.5 * bench.COMP_PERIOD])
    found = bench.decisions(path, 1.2, 1.2, 32)
    assert [len(found[side][0]) for side in ("hi", "lo")] == [32, 32]
    np.savetxt(path, data[data[:, 0] <= 32.2 * bench.COMP_PERIOD])
    with pytest.raises(bench.BenchError):
        bench.decisions(path, 1.2, 1.2, 32)


def test_echoed_rows(tmp_path):
    path = tmp_path / "legs.txt"
    path.write_text("# legs\npu0 0.9 0.9 0.3\npd0 0.3 0.9 0.3\n")
    assert bench.read_rows(path, 3)["pd0"] == [0.3, 0.9, 0.3]
    path.write_text("# legs\npu0 0.9 0.9\n")
    with pytest.raises(bench.BenchError):
        bench.read_rows(path, 3)
    path.write_text("pu0 0.9 abc 0.3\n")
    with pytest.raises(bench.BenchError):
        bench.read_rows(path, 3)
    with pytest.raises(bench.BenchError):
        bench.read_rows(tmp_path / "none.txt", 3)


# replica tables

def rows_text(pu, pd, skip=None, tap=(0.9, 0.3)):
    lines = ["# 1.2 V"]
    for step, pins in (("pu", pu), ("pd", pd)):
        for code, value in enumerate(pins):
            if (step, code) != skip:
                lines.append(f"row {step} {code} {value} {tap[0]} {tap[1]}")
    return "\n".join(lines) + "\n"


def test_rows_become_a_table_in_microvolts():
    pu = [0.8 + 0.002 * code for code in range(64)]
    pd = [0.4 - 0.002 * code for code in range(64)]
    table = replica.parse(rows_text(pu, pd), 1.2)
    assert (table.vdd_uv, table.tap_hi_uv, table.tap_lo_uv) == (1200000, 900000, 300000)
    assert table.pu_uv[0] == 800000 and table.pu_uv[63] == 926000
    assert table.pd_uv[10] == 380000


def test_rows_refuse_a_missing_or_doubled_code():
    pu = [0.8] * 64
    pd = [0.4] * 64
    with pytest.raises(replica.TableError):
        replica.parse(rows_text(pu, pd, skip=("pd", 17)), 1.2)
    text = rows_text(pu, pd) + "row pu 5 0.8 0.9 0.3\n"
    with pytest.raises(replica.TableError):
        replica.parse(text, 1.2)
    with pytest.raises(replica.TableError):
        replica.parse(rows_text(pu, [1.5] * 64), 1.2)


def shunt_pins(low=20, high=22, base=690000):
    return {(pu, pd): base + 1000 * (pu - low) - 800 * (pd - low) for pu in range(low, high + 1)
            for pd in range(low, high + 1)}


def shunt_pd_pins(low=20, high=22, base=480000):
    return {(pu, pd): base + 300 * (pu - low) - 1200 * (pd - low) for pu in range(low, high + 1)
            for pd in range(low, high + 1)}


def test_table_round_trip(tmp_path):
    table = replica.Table(1140000, 855000, 285000, list(range(700000, 700064)), list(range(400000, 399936, -1)),
                          ["written by a test"], 700000, 680000, shunt_pins(), shunt_pd_pins())
    path = replica.write(table, tmp_path / "replica.txt")
    again = replica.read(path)
    assert again == table
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1] == "1140000 855000 285000"
    assert lines[2 + 63] == "63 700063 399937"
    assert lines[2 + 64] == "shunt 700000 680000"
    assert lines[2 + 65] == "shunt 20 20 690000 480000"
    assert lines[2 + 66] == "shunt 20 21 689200 478800"
    assert again.shunt_pd_uv[(22, 20)] == 480600


def test_table_without_zq_pd_of_the_shunt_step_is_not_written(tmp_path):
    table = replica.Table(1200000, 900000, 300000, [800000] * 64, [400000] * 64, ["test"], 730000, 710000,
                          shunt_pins())
    with pytest.raises(replica.TableError):
        replica.write(table, tmp_path / "replica.txt")
    table.shunt_pd_uv = {pair: pin for pair, pin in shunt_pd_pins().items() if pair != (21, 21)}
    with pytest.raises(replica.TableError):
        replica.write(table, tmp_path / "replica.txt")


def test_garbled_tables_fail(tmp_path):
    table = replica.Table(1200000, 900000, 300000, [800000] * 64, [400000] * 64, ["test"], 730000, 710000,
                          shunt_pins(), shunt_pd_pins())
    text = replica.write(table, tmp_path / "good.txt").read_text()
    lines = text.splitlines()
    for name, bad in (("nocomment", "\n".join(lines[1:])),
                      ("short", "\n".join(lines[:65] + lines[66:])),
                      ("float", text.replace("800000", "800000.5", 1)),
                      ("order", text.replace("\n5 ", "\n6 ", 1)),
                      ("noshunt", "\n".join(lines[:66])),
                      ("swapped", text.replace("shunt 730000 710000", "shunt 710000 730000")),
                      ("hole", "\n".join(lines[:-1])),
                      ("twice", text + lines[-1] + "\n"),
                      ("late", text + "5 800000 400000\n"),
                      ("shuntfloat", text.replace("shunt 20 20 690000", "shunt 20 20 690000.5")),
                      ("nopd", text.replace("shunt 20 20 690000 480000", "shunt 20 20 690000")),
                      ("pdfloat", text.replace("shunt 20 20 690000 480000", "shunt 20 20 690000 480000.5")),
                      ("pdhigh", text.replace("shunt 20 20 690000 480000", "shunt 20 20 690000 1200001")),
                      ("extra", text.replace("shunt 20 20 690000 480000", "shunt 20 20 690000 480000 1"))):
        path = tmp_path / f"{name}.txt"
        path.write_text(bad + "\n")
        with pytest.raises(replica.TableError):
            replica.read(path)


@pytest.mark.parametrize("name, corner, temp, vdd", [("tt", "tt", 25, 1.2), ("slow", "slow", 105, 1.14),
                                                   ("fast", "fast", -40, 1.26), ("cold", "slow", -40, 1.14)])
def test_committed_tables(name, corner, temp, vdd):
    table = replica.read(CASES / f"replica_{name}.txt")
    assert table.comments[0].startswith("written by sst_tx/replica.py")
    assert f"corner {corner}, {temp} C" in table.comments[0]
    assert table.vdd_uv == round(vdd * 1e6)
    assert abs(table.tap_hi_uv - 0.75 * table.vdd_uv) < 2000
    assert abs(table.tap_lo_uv - 0.25 * table.vdd_uv) < 2000

    # stronger legs at higher codes, and a balance inside the code range
    assert all(b > a for a, b in zip(table.pu_uv, table.pu_uv[1:]))
    assert all(b < a for a, b in zip(table.pd_uv, table.pd_uv[1:]))
    assert table.pu_uv[0] < table.tap_hi_uv < table.pu_uv[63]
    assert table.pd_uv[63] < table.tap_lo_uv < table.pd_uv[0]

    # The shunt rows hold the balance codes, and zq_pu in the shunt step rises with the pull-up code
    # and falls with the pull-down code.
    pu = replica.balance_code(table.pu_uv, table.tap_hi_uv)
    pd = replica.balance_code(table.pd_uv, table.tap_lo_uv)
    assert (pu, pd) in table.shunt_uv
    assert table.shunt_uv[(pu + 1, pd)] > table.shunt_uv[(pu, pd)] > table.shunt_uv[(pu, pd + 1)]
    assert table.tap_lo_uv < table.tap_strong_uv < table.tap_weak_uv < table.tap_hi_uv

    # zq_pd moves the same way, and a working shunt copy holds it well above tap_lo and below vdd/2
    assert set(table.shunt_pd_uv) == set(table.shunt_uv)
    assert table.shunt_pd_uv[(pu + 1, pd)] > table.shunt_pd_uv[(pu, pd)] > table.shunt_pd_uv[(pu, pd + 1)]
    assert 0.1 * table.vdd_uv < table.shunt_pd_uv[(pu, pd)] - table.tap_lo_uv < 0.25 * table.vdd_uv
    assert table.shunt_pd_uv[(pu, pd)] < table.shunt_uv[(pu, pd)]


def test_balance_code_is_the_nearest_in_either_direction():
    rising = [100, 200, 300, 400]
    assert replica.balance_code(rising, 290) == 2
    assert replica.balance_code(rising, 240) == 1
    assert replica.balance_code(rising, 250) == 1
    falling = [400, 300, 200, 100]
    assert replica.balance_code(falling, 290) == 1
    assert replica.balance_code(falling, 110) == 3


def test_shunt_window_stays_inside_the_codes():
    assert list(replica.window(30)) == list(range(27, 34))
    assert list(replica.window(1)) == list(range(0, 7))
    assert list(replica.window(63)) == list(range(57, 64))


def shunt_text(pus, pds, weak=0.73, strong=0.71, skip=None, pin=lambda pu, pd: 0.7 + 0.001 * pu,
               pd_pin=lambda pu, pd: 0.5 - 0.002 * pd):
    lines = ["# 1.2 V"]
    for pu in pus:
        for pd in pds:
            for bound in (0, 1):
                if (pu, pd, bound) != skip:
                    lines.append(f"shunt {pu} {pd} {bound} {pin(pu, pd):.6g} {pd_pin(pu, pd):.6g} "
                                 f"{strong if bound else weak}")
    return "\n".join(lines) + "\n"


def test_shunt_rows_of_a_known_bridge():
    weak, strong, pins, pd_pins = replica.parse_shunt(shunt_text(range(3), range(2)), 1.2, range(3), range(2))
    assert (weak, strong) == (pytest.approx(0.73), pytest.approx(0.71))
    assert pins[(2, 1)] == pytest.approx(0.702)
    assert pins[(1, 0)] == pytest.approx(0.701)
    assert pd_pins[(2, 1)] == pytest.approx(0.498)
    assert pd_pins[(2, 0)] == pytest.approx(0.5)
    assert len(pins) == len(pd_pins) == 6


@pytest.mark.parametrize("damage", ["missing", "doubled", "tap_moves", "pin_moves", "outside", "garbled",
                                    "pd_moves", "pd_outside", "pd_garbled", "pd_missing"])
def test_shunt_rows_refuse_bad_runs(damage):
    text = shunt_text(range(3), range(2))
    if damage == "missing":
        text = shunt_text(range(3), range(2), skip=(1, 1, 0))
    elif damage == "doubled":
        text += "shunt 0 0 0 0.7 0.5 0.73\n"
    elif damage == "tap_moves":
        text = text.replace("shunt 2 1 0 0.702 0.498 0.73", "shunt 2 1 0 0.702 0.498 0.735")
    elif damage == "pin_moves":
        text = text.replace("shunt 2 1 1 0.702 0.498 0.71", "shunt 2 1 1 0.712 0.498 0.71")
    elif damage == "outside":
        text = text.replace("shunt 2 1 0 0.702", "shunt 2 1 0 1.5")
    elif damage == "garbled":
        text = text.replace("shunt 2 1 0 0.702", "shunt 2 1 0 abc")
    elif damage == "pd_moves":
        text = text.replace("shunt 2 1 1 0.702 0.498 0.71", "shunt 2 1 1 0.702 0.508 0.71")
    elif damage == "pd_outside":
        text = text.replace("shunt 2 1 0 0.702 0.498", "shunt 2 1 0 0.702 -0.1")
    elif damage == "pd_garbled":
        text = text.replace("shunt 2 1 0 0.702 0.498", "shunt 2 1 0 0.702 abc")
    else:
        text = text.replace("shunt 2 1 0 0.702 0.498", "shunt 2 1 0 0.702")
    with pytest.raises(replica.TableError):
        replica.parse_shunt(text, 1.2, range(3), range(2))


# the replica is the s8 leg of the output stage

def devices(text, pattern):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0], re.IGNORECASE):
            first = next(i for i, word in enumerate(words) if "=" in word)
            found[words[0]] = (words[1:first - 1], words[first - 1],
                               dict(word.split("=") for word in words[first:]))
    return found


def test_replica_copies_the_s8_leg():
    netlists = ROOT / "build" / "netlist"
    outstage = (netlists / "tx_outstage.spice").read_text()
    copy = (netlists / "tx_replica.spice").read_text()
    leg = devices(outstage, r"XMp8(ub|db|u\d|d\d)|XRp8")
    ours = devices(copy, r"XMpu(base|\d)|XMpd(base|\d)|XRpu|XRpd")
    pairs = {"XMp8ub": "XMpubase", "XMp8db": "XMpdbase", "XRp8": "XRpu"}
    pairs.update({f"XMp8u{k}": f"XMpu{k}" for k in range(6)})
    pairs.update({f"XMp8d{k}": f"XMpd{k}" for k in range(6)})
    for theirs, mine in pairs.items():
        assert leg[theirs][1] == ours[mine][1], theirs
        for key in ("w", "l", "ng", "m", "b"):
            assert leg[theirs][2].get(key) == ours[mine][2].get(key), (theirs, key)
    assert ours["XRpd"][1:] == ours["XRpu"][1:]
    assert ours["XRpu"][1] == "rppd" and ours["XMpu0"][1] == "sg13_lv_pmos"


def test_solver_reruns(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, folder, name):
        option = text.split(".option ")[1].split("\n")[0]
        seen.append(option)
        if option == "method=trap":
            raise bench.spice.SimulationError("deck: doAnalyses: TRAN:  Timestep too small; time = 1e-6")
        return {"x": 1.0}

    monkeypatch.setattr(bench.spice, "run", fake_run)
    retries = []
    assert bench.simulate("* t\n.option solver\n.end\n", tmp_path, "loop", bench.LOOP_SOLVERS, retries) == {"x": 1.0}
    assert seen == ["method=trap", "method=gear"]
    assert retries == ["loop stopped on timestep too small with method=trap"]

    def broken(text, folder, name):
        raise bench.spice.SimulationError("deck: Error: unknown subckt")

    monkeypatch.setattr(bench.spice, "run", broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("* t\n.option solver\n.end\n", tmp_path, "loop", bench.LOOP_SOLVERS, [])

    def always(text, folder, name):
        raise bench.spice.SimulationError("deck: Error: time reversal in Icarus Shim VPI!")

    monkeypatch.setattr(bench.spice, "run", always)
    retries = []
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("* t\n.option solver\n.end\n", tmp_path, "loop", bench.LOOP_SOLVERS, retries)
    assert len(retries) == len(bench.LOOP_SOLVERS) - 1


def test_replica_copies_the_s8_shunt_leg():
    netlists = ROOT / "build" / "netlist"
    outstage = devices((netlists / "tx_outstage.spice").read_text(), r"XMp8s[np]|XRp8h?")
    copy = devices((netlists / "tx_replica.spice").read_text(), r"XMs[np]|XRsh[ab]|XRpu")
    for theirs, mine in (("XMp8sn", "XMsn"), ("XMp8sp", "XMsp")):
        assert outstage[theirs][1] == copy[mine][1]
        for key in ("w", "l", "ng", "m"):
            assert outstage[theirs][2][key] == copy[mine][2][key], (theirs, key)
        # the same body: vss under the NMOS, vddtx under the PMOS
        assert outstage[theirs][0][-1] == copy[mine][0][-1]

    # two equal halves with the width, the contacts and the summed length of Rp8 and Rp8h
    def length(device):
        return float(device[2]["l"].replace("e-6", ""))
    halves = [copy["XRsha"], copy["XRshb"]]
    assert halves[0][2] == halves[1][2]
    assert halves[0][2]["w"] == outstage["XRp8"][2]["w"] == outstage["XRp8h"][2]["w"]
    assert 2 * length(halves[0]) == pytest.approx(length(outstage["XRp8"]) + length(outstage["XRp8h"]), abs=2e-4)


def test_bridge_ratio_takes_the_copy_against_vddtx():
    # pull-up copy of 200 ohm from 1.14 V against 600: zq_pu at 0.855 V, shunt copy of 300 ohm
    assert bench.bridge_ratio(0.855, 0.75, 0.45, 1e-3, 1.14) == pytest.approx(1.5)
    # read against a 1.26 V rail the same pin would make the copy 284 ohm
    assert bench.bridge_ratio(0.855, 0.75, 0.45, 1e-3, 1.26) == pytest.approx(300 / (600 * 0.405 / 0.855))


def test_loop_deck_feeds_vddtx_apart(tmp_path):
    text, readback = bench.loop_deck("tt", tmp_path / "header.spice", tmp_path / "cells.spice", 1.26, 1.14,
                                     tmp_path / "zcal_top.vvp")
    lines = text.splitlines()
    assert "vvdd vdd 0 dc 1.26" in lines and "vvddtx vddtx 0 dc 1.14" in lines
    # the pull-down reference goes to vdd, the logic levels are vdd's
    assert "vrefpd refpd 0 dc 1.26" in lines
    assert any(line.startswith(".model zq_out dac_bridge out_low=0 out_high=1.26 ") for line in lines)
    assert "drv_en" in readback and readback[-1] == "finished"


def test_output_supply_follows_vdd_unless_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDTX", raising=False)
    assert bench.output_supply(1.14) == 1.14
    monkeypatch.setenv("SIGNOFF_VDDTX", "1.26")
    assert bench.output_supply(1.14) == 1.26


def test_bridge_ratio_of_known_legs():
    vdd = 1.2
    # pull-up copy of 200 ohm against 600: zq_pu at 0.9 V
    # shunt copy of 300 ohm carrying 1 mA between pins at 0.75 and 0.45 V
    assert bench.bridge_ratio(0.9, 0.75, 0.45, 1e-3, vdd) == pytest.approx(1.5)
    assert bench.bridge_ratio(0.9, 0.75, 0.55, 1e-3, vdd) == pytest.approx(1.0)
    # a stronger pull-up copy at the same shunt reading gives a larger ratio
    assert bench.bridge_ratio(1.0, 0.75, 0.55, 1e-3, vdd) > 1.0


@pytest.mark.parametrize("values", [(0.9, 0.45, 0.75, 1e-3), (0.9, 0.75, 0.45, 0.0), (1.3, 0.75, 0.45, 1e-3),
                                    (0.9, float("nan"), 0.45, 1e-3)])
def test_bridge_ratio_refuses_bad_pins(values):
    with pytest.raises(bench.BenchError):
        bench.bridge_ratio(*values, 1.2)


# breakpoints of the loop on the RTL's edges

def test_rtl_edges_of_the_wrapper():
    edges = bench.rtl_edges(200e-9)
    assert edges == pytest.approx([3.2e-9, 41.6e-9, 67.2e-9, 92.8e-9, 118.4e-9, 144.0e-9, 169.6e-9, 195.2e-9],
                                  abs=1e-15)
    assert len(bench.rtl_edges(bench.LOOP_LIMIT)) == 1 + int((bench.LOOP_LIMIT - 41.6e-9) // 25.6e-9) + 1
    assert bench.rtl_edges(41.6e-9) == pytest.approx([3.2e-9, 41.6e-9], abs=1e-15)
    for stop in (41.5e-9, float("nan"), "40u", None):
        with pytest.raises(bench.BenchError):
            bench.rtl_edges(stop)


def pwl_corners(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return values[0::2], values[1::2]


def test_edge_source_has_a_corner_on_every_edge():
    lines = bench.edge_source([3.2e-9, 41.6e-9, 67.2e-9])
    assert lines[0].startswith("vrtl_edge rtl_edge 0 pwl(") and lines[1] == "rrtl_edge rtl_edge 0 1meg"
    times, levels = pwl_corners(lines[0])
    assert times == pytest.approx([0.0, 3.2e-9, 41.6e-9, 67.2e-9], abs=1e-18)
    assert levels == [0, 1, 0, 1]
    for times in ([], [41.6e-9, 3.2e-9], [3.2e-9, 3.2e-9], [0.0, 3.2e-9], [-1e-9]):
        with pytest.raises(bench.BenchError):
            bench.edge_source(times)


def test_loop_deck_breaks_on_every_edge(tmp_path):
    text, _ = bench.loop_deck("tt", tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 1.2,
                              tmp_path / "zcal_top.vvp")
    lines = text.splitlines()
    source = [line for line in lines if line.startswith("vrtl_edge ")]
    assert len(source) == 1
    times, _ = pwl_corners(source[0])
    assert times[1:] == pytest.approx(bench.rtl_edges(bench.LOOP_LIMIT), abs=1e-15)
    assert times[-1] > bench.LOOP_LIMIT - 25.6e-9


TESTBENCH = """`timescale 1ns/1ps
module tb;
  logic comp_out = 1'b0;
  wire comp_clk, rep_en, rep_step, comp_swap, rep_shunt, rep_bound, done, fail, drv_en, finished;
  wire [5:0] rep_pu_code, rep_pd_code, pu_code, pd_code;
  wire [1:0] track;
  zcal_top #(.HALF_PERIOD_NS({half}), .RESET_CYCLES({reset})) dut (.*);

  // a comparator with its balance between codes 25 and 26 (pull-up) and 20 and 21 (pull-down), and
  // zq_pd above tap_lo in the shunt step; the pull-up balance lies beyond code 63 with {beyond}
  always @(posedge comp_clk)
    comp_out <= #1 rep_step ? (((rep_pd_code < 6'd21) || rep_shunt) ^ comp_swap)
                            : (((rep_pu_code < 6'd26) || {beyond}) ^ comp_swap ^ 1'b1);

  always @(comp_clk, rep_en, rep_step, comp_swap, rep_shunt, rep_bound, rep_pu_code, rep_pd_code, pu_code,
           pd_code, track, done, fail, drv_en, finished)
    if ($realtime > 0) $display("change %0.3f", $realtime);

  initial begin
    wait (finished);
    $display("end pu %0d pd %0d done %0d fail %0d driver %0d", pu_code, pd_code, done, fail, drv_en);
    $finish;
  end
  initial begin
    #{limit};
    $display("no end");
    $finish;
  end
endmodule
"""


def wrapper_run(folder, beyond):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    bench.compile_rtl(folder, bench.RTL)
    source = folder / "tb.sv"
    source.write_text(TESTBENCH.replace("{half}", f"{bench.HALF_PERIOD * 1e9:g}")
                      .replace("{reset}", str(bench.RESET_CYCLES)).replace("{limit}", f"{bench.LOOP_LIMIT * 1e9:g}")
                      .replace("{beyond}", "1'b1" if beyond else "1'b0"))
    image = folder / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(source), str(bench.WRAPPER),
                            str(bench.SEQ), str(bench.RTL)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_bring_up_fails_with_the_driver_off_beyond_the_code_range(tmp_path):
    output = wrapper_run(tmp_path, beyond=True)
    assert "end pu 32 pd 32 done 0 fail 1 driver 0" in output, output[-500:]


def test_every_rtl_output_changes_on_an_edge(tmp_path):
    output = wrapper_run(tmp_path, beyond=False)
    assert "end pu 26 pd 21 done 1 fail 0 driver 1" in output, output[-500:]

    changes = sorted({float(value) * 1e-9 for value in re.findall(r"^change (\S+)$", output, re.M)})
    edges = bench.rtl_edges(bench.LOOP_LIMIT)
    assert len(changes) > 100
    assert changes[0] == pytest.approx(edges[0], abs=1e-12)
    assert changes[1] == pytest.approx(edges[1], abs=1e-12)
    stray = [time for time in changes if min(abs(time - edge) for edge in edges) > 1e-12]
    assert not stray, f"outputs change off the breakpoints at {stray[:5]}"


def test_impedance_deck_takes_the_driver_options(stopped_driver_decks, tmp_path):
    from sst_tx import drivestate
    setup, decks = stopped_driver_decks
    for options in (drivestate.HELD_OPTIONS, ""):
        with pytest.raises(drivestate.spice.SimulationError):
            drivestate.pad_impedance("tt", tmp_path, 23, 15, setup_=setup, options=options)
    assert drivestate.HELD_OPTIONS == "noopiter"
    assert "\n.option klu\n.option noopiter\n.control\n" in decks[0]
    assert "noopiter" not in decks[1]
