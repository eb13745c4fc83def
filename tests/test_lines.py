"""Segment and class lines of the bits sent, their PWL sources and the bench line drivers."""

import re

import numpy as np
import pytest

from sst_tx import lines
from sst_tx.lines import LineError

# (bit, previous, before): data rise fall trans, steady_trans steady_steady trans_steady
TABLE = {
    (0, 0, 0): (0, 0, 0, 0, 0, 1, 0),
    (0, 0, 1): (0, 0, 0, 0, 1, 0, 0),
    (0, 1, 0): (0, 0, 1, 1, 0, 0, 0),
    (0, 1, 1): (0, 0, 1, 1, 0, 0, 1),
    (1, 0, 0): (1, 1, 0, 1, 0, 0, 1),
    (1, 0, 1): (1, 1, 0, 1, 0, 0, 0),
    (1, 1, 0): (1, 0, 0, 0, 1, 0, 0),
    (1, 1, 1): (1, 0, 0, 0, 0, 1, 0),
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
        data, rise, fall, trans, steady_trans, steady_steady, trans_steady = row
        assert lines.levels(bit, previous) == {
            "data": data, "data_b": 1 - data, "rise": rise, "rise_b": 1 - rise,
            "fall": fall, "fall_b": 1 - fall, "trans": trans, "trans_b": 1 - trans}
        assert lines.class_levels(bit, previous, before) == {
            "steady_trans": steady_trans, "steady_steady": steady_steady, "trans_steady": trans_steady}


def test_numpy_bits_give_plain_levels():
    found = lines.levels(np.int64(1), np.uint8(0))
    assert found["rise"] == 1 and type(found["rise"]) is int and type(found["data_b"]) is int


def test_sequence_starts_after_its_first_bit_held():
    found = lines.sequences([1, 0, 0, 1, 1])
    assert found["data"] == [1, 0, 0, 1, 1]
    assert found["trans"] == [0, 1, 0, 1, 0]
    assert found["rise"] == [0, 0, 0, 1, 0]
    assert found["fall_b"] == [1, 0, 1, 1, 1]
    assert found["steady_steady"] == [1, 0, 0, 0, 0]
    assert found["steady_trans"] == [0, 0, 1, 0, 1]
    assert found["trans_steady"] == [0, 1, 0, 1, 0]
    # with the two bits ahead given: 1 after 0 after 0 is a transition after a steady bit
    given = lines.sequences([1, 1], previous=0, before=0)
    assert (given["rise"], given["trans_steady"], given["steady_trans"]) == ([1, 0], [1, 0], [0, 1])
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
    assert set(sources) == set(lines.LINES)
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
