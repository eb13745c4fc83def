"""Segment and class lines of the bits sent, their PWL sources and the bench line drivers."""

import re

import numpy as np
import pytest

from sst_tx import lines, spice, wave
from sst_tx.lines import LineError

# (bit, previous, before): data rise fall trans trans_steady
TABLE = {
    (0, 0, 0): (0, 0, 0, 0, 0),
    (0, 0, 1): (0, 0, 0, 0, 0),
    (0, 1, 0): (0, 0, 1, 1, 0),
    (0, 1, 1): (0, 0, 1, 1, 1),
    (1, 0, 0): (1, 1, 0, 1, 1),
    (1, 0, 1): (1, 1, 0, 1, 0),
    (1, 1, 0): (1, 0, 0, 0, 0),
    (1, 1, 1): (1, 0, 0, 0, 0),
}


def points(text):
    """(time, value) pairs of a pwl(...) source text."""
    match = re.fullmatch(r"pwl\((.*)\)", text.replace("\n+", " "), re.S)
    assert match, text
    words = match.group(1).split()
    values = [float(w[:-1]) * 1e-12 if w.endswith("p") else float(w) for w in words]
    return list(zip(values[0::2], values[1::2]))


def test_every_line_of_every_bit_history():
    for (bit, previous, before), row in TABLE.items():
        data, rise, fall, trans, trans_steady = row
        assert lines.levels(bit, previous) == {
            "data": data, "data_b": 1 - data, "rise": rise, "rise_b": 1 - rise,
            "fall": fall, "fall_b": 1 - fall, "trans": trans, "trans_b": 1 - trans}
        assert lines.class_levels(bit, previous, before) == {"trans_steady": trans_steady}


def test_numpy_bits_give_plain_levels():
    found = lines.levels(np.int64(1), np.uint8(0))
    assert found["rise"] == 1 and type(found["rise"]) is int and type(found["data_b"]) is int


def test_sequence_starts_after_its_first_bit_held():
    found = lines.sequences([1, 0, 0, 1, 1])
    assert found["data"] == [1, 0, 0, 1, 1]
    assert found["trans"] == [0, 1, 0, 1, 0]
    assert found["rise"] == [0, 0, 0, 1, 0]
    assert found["fall_b"] == [1, 0, 1, 1, 1]
    assert found["trans_b"] == [1, 0, 1, 0, 1]
    assert found["trans_steady"] == [0, 1, 0, 1, 0]
    # with the two bits ahead given: 1 after 0 after 0 is a transition after a steady bit
    given = lines.sequences([1, 1], previous=0, before=0)
    assert (given["rise"], given["trans_steady"], given["trans_b"]) == ([1, 0], [1, 0], [0, 1])
    # after a transition it is not
    given = lines.sequences([1, 1], previous=0, before=1)
    assert (given["rise"], given["trans_steady"]) == ([1, 0], [0, 0])
    assert set(given) == set(lines.LINES + lines.CLASS_LINES)


def test_bad_bits_are_refused():
    for bad in (2, True, None, 1.0, -1):
        with pytest.raises(LineError):
            lines.levels(bad, 0)
        with pytest.raises(LineError):
            lines.levels(0, bad)
        with pytest.raises(LineError):
            lines.class_levels(0, 0, bad)
        with pytest.raises(LineError):
            lines.sequences([0, bad, 1])
        if bad is not None:
            with pytest.raises(LineError):
                lines.sequences([0, 1], previous=bad)
    with pytest.raises(LineError):
        lines.sequences([])


def test_pwl_edges_at_their_bits():
    found = points(lines.pwl([0, 1, 1, 0, 1], 1.2, 400e-12, 40e-12, start=1e-9))
    expected = [(0.0, 0.0), (1.38e-9, 0.0), (1.42e-9, 1.2), (2.18e-9, 1.2), (2.22e-9, 0.0),
                (2.58e-9, 0.0), (2.62e-9, 1.2)]
    assert len(found) == len(expected)
    for (t, v), (t_expected, v_expected) in zip(found, expected):
        assert t == pytest.approx(t_expected, abs=1e-15)
        assert v == pytest.approx(v_expected)
    # a held level is one point
    assert points(lines.pwl([1, 1, 1], 1.2, 400e-12, 40e-12)) == [(0.0, 1.2)]
    with pytest.raises(LineError):
        lines.pwl([], 1.2, 400e-12, 40e-12)
    for edge in (0.0, 400e-12, -1e-12):
        with pytest.raises(LineError):
            lines.pwl([0, 1], 1.2, 400e-12, edge)


def test_bit_sources_follow_the_bits():
    sources = lines.bit_sources([0, 0, 1, 1], 1.2, 400e-12, 40e-12)
    assert set(sources) == set(lines.DRIVER_LINES)
    # the class line: trans_steady over bit 2
    assert [v for _, v in points(sources["trans_steady"])] == pytest.approx([0, 0, 1.2, 1.2, 0])
    assert [t for t, _ in points(sources["trans_steady"])][1:] == pytest.approx(
        [780e-12, 820e-12, 1180e-12, 1220e-12], abs=1e-15)
    # data rises at bit 2, rise and trans pulse over bit 2 alone
    assert [t for t, _ in points(sources["data"])][1:] == pytest.approx([780e-12, 820e-12], abs=1e-15)
    assert [v for _, v in points(sources["rise"])] == pytest.approx([0, 0, 1.2, 1.2, 0])
    assert [t for t, _ in points(sources["trans_b"])][1:] == pytest.approx(
        [780e-12, 820e-12, 1180e-12, 1220e-12], abs=1e-15)
    assert points(sources["fall"]) == [(0.0, 0.0)]
    assert points(sources["fall_b"]) == [(0.0, 1.2)]
    # a bit ahead of the stream makes the first bit a transition
    early = lines.bit_sources([1, 1], 1.2, 400e-12, 40e-12, previous=0, names=("trans",))
    assert [v for _, v in points(early["trans"])] == pytest.approx([1.2, 1.2, 0])
    with pytest.raises(LineError):
        lines.bit_sources([0, 1], 1.2, 400e-12, 40e-12, names=("dm",))


def test_drivers_of_the_lines():
    deck = lines.drivers({"data": "dc 1.2", "trans_b": "pwl(0 0 1n 1.2)"}, wire=5e-15)
    assert deck == [
        "vl_data data_src 0 dc 1.2", f"rl_data data_src data_in {lines.SOURCE_OHM}",
        f"xl_data1 data_mid data_in vdd vss {lines.FIRST_CELL}", f"xl_data2 data data_mid vdd vss {lines.LAST_CELL}",
        "cwl_data data vss 5e-15",
        "vl_trans_b trans_b_src 0 pwl(0 0 1n 1.2)", f"rl_trans_b trans_b_src trans_b_in {lines.SOURCE_OHM}",
        f"xl_trans_b1 trans_b_mid trans_b_in vdd vss {lines.FIRST_CELL}",
        f"xl_trans_b2 trans_b trans_b_mid vdd vss {lines.LAST_CELL}",
        "cwl_trans_b trans_b vss 5e-15"]
    assert lines.drivers({"rise": "dc 0"}, supply="vbench", ground="0") == [
        "vl_rise rise_src 0 dc 0", f"rl_rise rise_src rise_in {lines.SOURCE_OHM}",
        f"xl_rise1 rise_mid rise_in vbench 0 {lines.FIRST_CELL}", f"xl_rise2 rise rise_mid vbench 0 {lines.LAST_CELL}"]
    for unknown in ("dm", "dp", "data_x"):
        with pytest.raises(LineError):
            lines.drivers({unknown: "dc 0"})


def behavioural_points(text):
    """(time, value) pairs of a B-source's v = pwl(time, ...) expression."""
    match = re.fullmatch(r"v = pwl\(time, (.*)\)", text.replace(",\n+ ", ", "), re.S)
    assert match, text
    values = [float(word) for word in match.group(1).split(", ")]
    return list(zip(values[0::2], values[1::2]))


def test_behavioural_sources_keep_the_pwl_waveform():
    bits = [0, 0, 1, 1, 0, 1, 0, 0]
    plain = lines.bit_sources(bits, 1.2, 400e-12, 40e-12, start=1e-9)
    free = lines.bit_sources(bits, 1.2, 400e-12, 40e-12, start=1e-9, breakpoints=False)
    assert set(free) == set(plain)
    for name in lines.LINES:
        assert isinstance(free[name], lines.Behavioural) and not isinstance(plain[name], lines.Behavioural)
        expected = points(plain[name])
        found = behavioural_points(free[name]) if "pwl" in free[name] else [(0.0, float(free[name][4:]))]
        if len(expected) == 1:
            assert found == [(0.0, expected[0][1])]
            continue
        # the same corners, and the last level held on for 1 s, since pwl() of a B-source extrapolates
        assert np.array(found[:-1]) == pytest.approx(np.array(expected), abs=1e-15)
        assert found[-1] == pytest.approx((expected[-1][0] + 1.0, expected[-1][1]), abs=1e-6)
    # data rises at bit 2 and falls at bit 4, both from 1 ns
    assert [t for t, _ in behavioural_points(free["data"])][1:5] == pytest.approx(
        [1.78e-9, 1.82e-9, 2.58e-9, 2.62e-9], abs=1e-15)
    assert [v for _, v in behavioural_points(free["data_b"])][:5] == pytest.approx([1.2, 1.2, 0, 0, 1.2])
    assert free["fall"] != free["rise"]
    with pytest.raises(LineError):
        lines.behavioural([], 1.2, 400e-12, 40e-12)
    with pytest.raises(LineError):
        lines.behavioural([0, 1], 1.2, 400e-12, 400e-12)


def test_drivers_of_behavioural_sources():
    value = lines.behavioural([0, 1], 1.2, 400e-12, 40e-12)
    deck = lines.drivers({"data": value, "data_b": "dc 0"})
    assert deck[0] == f"bl_data data_src 0 {value}"
    assert deck[1] == f"rl_data data_src data_in {lines.SOURCE_OHM}"
    assert deck[4] == "vl_data_b data_b_src 0 dc 0"
    assert lines.behavioural([1, 1], 1.2, 400e-12, 40e-12) == "v = 1.2"


def test_behavioural_source_in_ngspice_follows_its_pwl():
    # each form through its own resistor, read past the last edge too
    bits = [0, 0, 1, 1, 0, 1, 0, 0]
    plain = lines.bit_sources(bits, 1.2, 400e-12, 40e-12, start=1e-9, names=("data", "rise"))
    free = lines.bit_sources(bits, 1.2, 400e-12, 40e-12, start=1e-9, names=("data", "rise"), breakpoints=False)
    deck = ["* behavioural line sources"]
    for name in ("data", "rise"):
        deck += [f"vp_{name} p_{name} 0 {plain[name]}", f"rp_{name} p_{name} 0 1k",
                 f"bf_{name} f_{name} 0 {free[name]}", f"rf_{name} f_{name} 0 1k"]
    folder = spice.BUILD / "tests" / "lines" / "behavioural"
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 5p 6n 0 10p",
             "wrdata sources.txt v(p_data) v(f_data) v(p_rise) v(f_rise)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sources.txt").unlink(missing_ok=True)
    spice.run("\n".join(deck) + "\n", folder, "sources")
    data = wave.load(folder / "sources.txt")
    assert data["time"][-1] == pytest.approx(6e-9)
    for name in ("data", "rise"):
        assert np.max(np.abs(data[f"v(f_{name})"] - data[f"v(p_{name})"])) < 1e-6
    # data high over bits 2 and 3, rise over bits 2 and 5, both low from bit 6 to the end
    found = wave.sample(data["time"], data["v(f_data)"], [2.2e-9, 2.9e-9, 5.9e-9])
    assert found == pytest.approx([1.2, 0, 0], abs=1e-9)
    found = wave.sample(data["time"], data["v(f_rise)"], [2.0e-9, 2.8e-9, 3.2e-9, 5.9e-9])
    assert found == pytest.approx([1.2, 0, 1.2, 0], abs=1e-9)
