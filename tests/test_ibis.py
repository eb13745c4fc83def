"""The committed IBIS file and the measurements of its generator, on known inputs."""

import logging
import math
import re

import numpy as np

import pytest
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import parse_ibis_file

from sst_tx import ibis, spice, wave
from sst_tx.ibis import IbisError

IBS = spice.ROOT / "ami" / "sst_tx.ibs"
CASES = spice.ROOT / "tests" / "cases"
VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26}
TABLES = ("[Pulldown]", "[Pullup]", "[Rising Waveform]", "[Falling Waveform]")


# committed file

@pytest.fixture(scope="module")
def text():
    return IBS.read_text()


def test_the_file_parses_without_warnings(text, caplog):
    with caplog.at_level(logging.WARNING, logger="pyibisami"):
        message, parsed = parse_ibis_file(text)
    assert message == "Success!"
    assert parsed["warnings"] == []
    assert not [record for record in caplog.records if record.levelno >= logging.WARNING]
    assert list(parsed["components"]) == ["sst_tx"]
    assert list(parsed["models"]) == ["sst_tx"]


def test_the_file_loads_with_its_algorithmic_model():
    model = IBISModel(str(IBS))
    assert model.ibis_parsing_errors == "Success!"
    assert model.file_name == "sst_tx.ibs"
    assert sorted(model.get_pins()) == ["txn(txn)", "txp(txp)"]
    buffer = model.get_model("sst_tx")
    assert buffer.mtype == "Output"
    assert [(ex.os, ex.bits, ex.dll, ex.ami) for ex in buffer.ami_executables] == [
        ("linux", "64", "sst_tx_ami.so", "sst_tx.ami")]

    # The codes set each pad to 50 ohm held through 50 ohm to vdd/2, which leaves 0.3 V
    # across the conducting side. Read so, every column of both tables must be near 50 ohm.
    curves = buffer.iv_data.curves
    for name in ("pulldown", "pullup"):
        sign = 1 if name == "pulldown" else -1
        for corner in ("typ", "min", "max"):
            current = np.interp(0.3, curves[name].v, curves[name].current(corner))
            assert 40 < sign * 0.3 / current < 60, (name, corner)
    assert buffer.slew > 0
    assert buffer.vrange == [1.2, 1.14, 1.26]
    assert buffer.trange == [25, 105, -40]


def test_the_first_lines_name_the_generator(text):
    head = "\n".join(text.splitlines()[:4])
    assert text.startswith("| sst_tx.ibs, written by sst_tx/ibis.py")
    assert "Do not edit it by hand" in head
    assert "extracted output stage" in head


def test_the_file_keeps_the_ibis_limits(text):
    lines = text.splitlines()
    assert all(len(line) <= 80 and "\t" not in line for line in lines)
    assert IBS.name == IBS.name.lower()
    assert f"[File Name]     {IBS.name}" in lines
    counts = {}
    keyword = None
    for line in lines:
        if line.startswith("["):
            keyword = line.split("]")[0] + "]"
            counts.setdefault(keyword, []).append(0)
        elif keyword in TABLES and re.match(r"^\s*[-+0-9.]", line):
            counts[keyword][-1] += 1
    assert [len(counts[name]) for name in TABLES] == [1, 1, 2, 2]
    assert all(2 <= rows <= 100 for name in TABLES for rows in counts[name])


def test_the_header_codes_are_those_zqcal_finds(text, tmp_path):
    for corner in ibis.COLUMNS:
        codes = ibis.calibrated_codes(corner, tmp_path / corner)
        row = re.search(rf"^\|\s+{corner}\s.*pu\s+(\d+)\s+pd\s+(\d+)$", text, re.M)
        assert row is not None, corner
        assert (int(row.group(1)), int(row.group(2))) == (codes["pu"], codes["pd"])


# I-V tables

def resistor_sweep(vdd, up_ohm, down_ohm):
    voltage = np.linspace(-1.5, 2.7, 15)
    return {"high": (voltage, (voltage - vdd) / up_ohm), "low": (voltage, voltage / down_ohm)}


def test_pin_current_is_into_the_pin():
    voltage, current = ibis.pin_current(wave.load(CASES / "ibis_sweep_high.txt"))
    assert np.interp(0.0, voltage, current) == pytest.approx(-1.2 / 50)
    voltage, current = ibis.pin_current(wave.load(CASES / "ibis_sweep_low.txt"))
    assert np.interp(0.6, voltage, current) == pytest.approx(0.6 / 40)


def test_a_garbled_or_wrong_sweep_fails():
    with pytest.raises(wave.WaveformError):
        wave.load(CASES / "ibis_sweep_garbled.txt")
    with pytest.raises(IbisError, match="no i\\(vpad\\)"):
        ibis.pin_current({"v-sweep": np.array([0.0, 1.0]), "i(vfix)": np.array([0.0, 1.0])})
    with pytest.raises(IbisError, match="does not rise"):
        ibis.pin_current({"v-sweep": np.array([1.0, 0.0]), "i(vpad)": np.array([0.0, 1.0])})


def test_iv_tables_columns_units_and_reference():
    tt = dict(zip(("high", "low"), (ibis.pin_current(wave.load(CASES / f"ibis_sweep_{state}.txt"))
                                    for state in ("high", "low"))))
    sweeps = {"tt": tt, "slow": resistor_sweep(1.14, 60, 48), "fast": resistor_sweep(1.26, 40, 32)}
    tables = ibis.iv_tables(sweeps, VDD)
    voltage, columns = tables["pulldown"]
    assert voltage[0] == pytest.approx(-1.26) and voltage[-1] == pytest.approx(2.52)

    # [Pulldown] against the pad voltage: 0.6 V into 40, 48 and 32 ohm
    assert [np.interp(0.6, voltage, column) for column in columns] == pytest.approx([0.015, 0.0125, 0.01875])

    # [Pullup] against Vcc - Vpad of each corner: 0.6 V across 50, 60 and 40 ohm, out of the pin
    voltage, columns = tables["pullup"]
    assert [np.interp(0.6, voltage, column) for column in columns] == pytest.approx([-0.012, -0.01, -0.015])

    # the pad levels into a 50 ohm fixture, as a simulator reads the tables
    high = [ibis.fixture_level(*ibis.ground_curve(tables, "pullup", k, VDD[corner]), 50.0, 0.0)
            for k, corner in enumerate(ibis.COLUMNS)]
    assert high == pytest.approx([1.2 * 50 / 100, 1.14 * 50 / 110, 1.26 * 50 / 90])
    low = ibis.fixture_level(*ibis.ground_curve(tables, "pulldown", 0, 1.2), 50.0, 1.2)
    assert low == pytest.approx(1.2 * 40 / 90)


def test_a_short_sweep_or_missing_corner_fails():
    sweeps = {corner: resistor_sweep(VDD[corner], 50, 40) for corner in ibis.COLUMNS}
    sweeps["fast"] = {state: (voltage[2:], current[2:]) for state, (voltage, current) in sweeps["fast"].items()}
    with pytest.raises(IbisError, match="fast .* does not cover"):
        ibis.iv_tables(sweeps, VDD)
    del sweeps["slow"]
    with pytest.raises(IbisError, match="slow"):
        ibis.iv_tables(sweeps, VDD)


def test_a_curve_that_misses_the_fixture_fails():
    voltage = np.linspace(0.0, 1.0, 5)
    with pytest.raises(IbisError, match="does not meet"):
        ibis.fixture_level(voltage, voltage / 50 + 1.0, 50.0, 0.0)


def test_sweep_range_covers_both_tables():
    start, stop = ibis.sweep_range(1.14, 1.26)
    assert start <= 1.14 - 2 * 1.26 + 1e-9 and stop >= 2 * 1.26 - 1e-9
    assert start == pytest.approx(-1.38) and stop == pytest.approx(2.52)


# pad capacitance

def test_capacitance_at_the_nyquist_frequency():
    data = wave.load(CASES / "ibis_ac.txt")
    assert ibis.capacitance(data, 1.25e9) == pytest.approx(0.5e-12)
    assert ibis.capacitance(data, 0.625e9) == pytest.approx(0.6e-12)
    with pytest.raises(IbisError, match="no single point"):
        ibis.capacitance(data, 2.5e9)


def test_an_inductive_or_incomplete_record_fails():
    data = wave.load(CASES / "ibis_ac.txt")
    flipped = dict(data, y_im=-data["y_im"])
    with pytest.raises(IbisError, match="not capacitive"):
        ibis.capacitance(flipped, 1.25e9)
    with pytest.raises(IbisError, match="no y_im"):
        ibis.capacitance({"frequency": data["frequency"], "y_re": data["y_re"]}, 1.25e9)


def test_capacitance_columns_are_smallest_and_largest():
    assert ibis.spread({"tt": 2.0, "slow": 1.0, "fast": 3.0}) == (2.0, 1.0, 3.0)
    assert ibis.spread({"tt": 2.0, "slow": 3.0, "fast": 1.0}) == (2.0, 1.0, 3.0)


# V-t tables

def edge(rising=True, swing=0.6, start=0.5e-9, length=100e-12, stop=2.1e-9):
    time = np.linspace(0.0, stop, 2101)
    value = swing * np.clip((time - start) / length, 0.0, 1.0)
    return time, value if rising else swing - value


def test_ramp_of_a_linear_edge():
    dv, dt = ibis.ramp(*edge(), rising=True)
    assert dv == pytest.approx(0.36)
    assert dt == pytest.approx(60e-12, rel=1e-6)
    dv, dt = ibis.ramp(*edge(rising=False, swing=1.0, length=200e-12), rising=False)
    assert dv == pytest.approx(0.6)
    assert dt == pytest.approx(120e-12, rel=1e-6)


def test_a_swapped_flat_or_garbled_edge_fails():
    with pytest.raises(IbisError, match="a rising edge"):
        ibis.ramp(*edge(rising=False), rising=True)
    with pytest.raises(IbisError, match="a falling edge"):
        ibis.ramp(*edge(rising=True), rising=False)
    time, value = edge()
    with pytest.raises(IbisError):
        ibis.ramp(time, np.zeros_like(time), rising=True)
    value[100] = math.nan
    with pytest.raises(IbisError, match="finite"):
        ibis.ramp(time, value, rising=True)


def test_thin_keeps_the_corners_of_a_piecewise_line():
    x = np.linspace(0.0, 1.0, 1001)
    first = np.interp(x, [0.0, 0.3, 0.5, 1.0], [0.0, 0.0, 1.0, 1.0])
    second = np.interp(x, [0.0, 0.8, 1.0], [0.0, 0.0, -0.1])
    rows = ibis.thin(x, [first, second], limit=100)
    assert list(rows) == [0, 300, 500, 800, 1000]
    assert list(ibis.thin(x, [first], limit=3)) == [0, 500, 1000]
    assert list(ibis.thin(x[:4], [first[:4]], limit=100)) == [0, 3]
    assert len(ibis.thin(x, [np.sin(20 * x)], limit=100)) == 100


def test_thin_fails_on_a_bad_table():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(IbisError, match="does not rise"):
        ibis.thin(x[::-1], [x])
    with pytest.raises(IbisError, match="not finite"):
        ibis.thin(x, [np.where(x > 0.5, math.nan, x)])
    with pytest.raises(IbisError, match="every column"):
        ibis.thin(x, [x[:-1]])
    with pytest.raises(IbisError, match="no room"):
        ibis.thin(x, [x], limit=1)


def test_waveform_table_keeps_the_column_order():
    records = [edge(swing=swing) for swing in (0.6, 0.5, 0.7)]
    time, columns = ibis.waveform_table(records)
    assert len(time) <= 100
    assert [column[-1] for column in columns] == pytest.approx([0.6, 0.5, 0.7])
    assert np.interp(0.55e-9, time, columns[1]) == pytest.approx(0.25)
    with pytest.raises(IbisError, match="unequal length"):
        ibis.waveform_table([edge(), edge(), edge(stop=2.0e-9)])


def test_window_and_settling():
    time, value = edge(stop=4e-9)
    t, v = ibis.window(time, value, 0.2e-9)
    assert t[0] == 0.0 and t[-1] == pytest.approx(2.1e-9)
    assert np.interp(0.35e-9, t, v) == pytest.approx(0.3)
    ibis.settled(t, v, 1.2)
    with pytest.raises(IbisError, match="outside"):
        ibis.window(time, value, 2.0e-9)
    late = edge(start=1.9e-9)
    with pytest.raises(IbisError, match="not settled"):
        ibis.settled(*late, 1.2)


def test_check_ends_against_the_iv_levels():
    _, value = edge()
    ibis.check_ends("rising", "tt", value, (0.01, 0.59), 1.2)
    with pytest.raises(IbisError, match="first point"):
        ibis.check_ends("rising", "tt", value, (0.05, 0.6), 1.2)
    with pytest.raises(IbisError, match="last point"):
        ibis.check_ends("rising", "tt", value, (0.0, 0.65), 1.2)
    with pytest.raises(IbisError, match="first point"):
        ibis.check_ends("rising", "tt", value, (0.6, 0.0), 1.2)


# committed file against the circuit

def shifted_edges(shift=0.0, length=100e-12, bump=None):
    """The four windows of one corner, EDGES order, each edge later by shift.

    bump adds (volt, second) to the first window's value at one time point.
    """
    windows = []
    for edge_name, fixture in ibis.EDGES:
        time, value = edge(rising=edge_name == "rising", start=0.5e-9 + shift, length=length)
        windows.append((time, value + 0.6 * fixture))
    if bump is not None:
        time, value = windows[0]
        value = value.copy()
        for volt, second in bump:
            value[int(np.argmin(np.abs(time - second)))] += volt
        windows[0] = (time, value)
    return windows


def file_text(windows):
    """An .ibs text that ibis_text writes from the windows of each corner."""
    grid = np.linspace(-1.26, 2.52, 5)
    figures = {"vdd": VDD, "temp": {"tt": 25, "slow": 105, "fast": -40},
               "codes": {corner: {"pu": 20, "pd": 20} for corner in ibis.COLUMNS},
               "capacitance": {corner: {"high": 0.5e-12, "low": 0.6e-12} for corner in ibis.COLUMNS},
               "iv": {"pulldown": (grid, [grid / 50] * 3), "pullup": (grid, [-grid / 50] * 3)},
               "waveforms": {}, "ramps": {"rising": {}, "falling": {}}}
    for index, key in enumerate(ibis.EDGES):
        figures["waveforms"][key] = ibis.waveform_table([windows[corner][index] for corner in ibis.COLUMNS])
    for corner in ibis.COLUMNS:
        for edge_name, value in ibis.edge_ramps(windows[corner]).items():
            figures["ramps"][edge_name][corner] = value
    return ibis.ibis_text("sst_tx.ibs", figures, "2026-12-24")


@pytest.fixture(scope="module")
def written():
    windows = {"tt": shifted_edges(), "slow": shifted_edges(length=200e-12), "fast": shifted_edges(shift=20e-12)}
    return file_text(windows), windows


def test_read_edges_gives_back_what_was_written(written):
    text, windows = written
    read = ibis.read_edges(text)
    assert read["ramps"]["rising"]["slow"] == pytest.approx((0.36, 120e-12))
    assert read["ramps"]["falling"]["fast"] == pytest.approx((0.36, 60e-12))
    time, columns = read["waveforms"][("falling", 1.0)]
    assert np.interp(0.55e-9, time, columns["tt"]) == pytest.approx(1.2 - 0.3, abs=1e-4)
    assert np.interp(0.55e-9, time, columns["fast"]) == pytest.approx(1.2 - 0.18, abs=1e-4)
    assert np.interp(0.55e-9, time, columns["slow"]) == pytest.approx(1.2 - 0.15, abs=1e-4)
    for corner in ibis.COLUMNS:
        differences = ibis.edge_differences(read, corner, windows[corner])
        assert ibis.edge_mismatches(corner, differences) == []


def test_an_edge_that_moved_is_found(written):
    read = ibis.read_edges(written[0])

    # the file's tt edges 10 ps later than the run's: 60 mV behind on the edge, same ramps
    differences = ibis.edge_differences(read, "tt", shifted_edges(shift=-10e-12))
    assert differences["ramps"]["rising"] == pytest.approx((0.0, 0.0), abs=1e-4)
    volt, second = differences["waveforms"][("rising", 0.0)]
    assert volt == pytest.approx(-0.06, abs=1e-4)
    assert 0.49e-9 <= second <= 0.6e-9
    assert differences["waveforms"][("falling", 0.0)][0] == pytest.approx(0.06, abs=1e-4)
    assert differences["waveforms"][("rising", 1.0)][0] == pytest.approx(-0.06, abs=1e-4)
    assert len(ibis.edge_mismatches("tt", differences)) == 4

    # the file's edges 10% longer than the run's
    differences = ibis.edge_differences(read, "tt", shifted_edges(length=100e-12 / 1.1))
    assert differences["ramps"]["rising"] == pytest.approx((0.0, 0.1), abs=1e-4)
    assert differences["ramps"]["falling"] == pytest.approx((0.0, 0.1), abs=1e-4)

    # a run with twice the file's slow edge: the file's ramp is half the run's
    differences = ibis.edge_differences(read, "slow", shifted_edges(length=400e-12))
    assert differences["ramps"]["rising"][1] == pytest.approx(-0.5, abs=1e-4)
    lines = ibis.edge_mismatches("slow", differences)
    assert any(line.startswith("slow rising ramp: dV +0.00%, dt -50.00%") for line in lines)


@pytest.mark.parametrize("bump, worst", [(((0.02, 0.2e-9), (-0.03, 1.5e-9)), (0.03, 1.5e-9)),
                                         (((-0.03, 0.2e-9), (0.02, 1.5e-9)), (0.03, 0.2e-9))])
def test_the_largest_difference_is_taken_in_either_order(written, bump, worst):
    read = ibis.read_edges(written[0])
    differences = ibis.edge_differences(read, "tt", shifted_edges(bump=bump))
    volt, second = differences["waveforms"][("rising", 0.0)]
    assert volt == pytest.approx(worst[0], abs=1e-4) and second == pytest.approx(worst[1], abs=1e-12)
    assert ibis.edge_mismatches("tt", differences) == [
        f"tt rising waveform to 0 vdd: {worst[0] * 1e3:+.1f} mV at {worst[1] * 1e12:.0f} ps against the "
        "circuit (at most 5 mV)"]


def test_tolerances_hold_on_both_sides():
    inside = {"ramps": {"rising": (0.0099, -0.0099)}, "waveforms": {("rising", 0.0): (-0.0049, 1e-10)}}
    assert ibis.edge_mismatches("tt", inside) == []
    for outside in ({"ramps": {"rising": (0.0, -0.011)}, "waveforms": {}},
                    {"ramps": {"falling": (0.011, 0.0)}, "waveforms": {}},
                    {"ramps": {}, "waveforms": {("falling", 1.0): (-0.0051, 1e-10)}},
                    {"ramps": {}, "waveforms": {("falling", 1.0): (0.0051, 1e-10)}}):
        assert len(ibis.edge_mismatches("tt", outside)) == 1


def test_swapped_or_missing_windows_fail(written):
    read = ibis.read_edges(written[0])
    windows = shifted_edges()
    with pytest.raises(IbisError, match="a rising edge"):
        ibis.edge_differences(read, "tt", [windows[1], windows[0], windows[2], windows[3]])
    with pytest.raises(IbisError, match="3 edge windows"):
        ibis.edge_differences(read, "tt", windows[:3])
    time, value = windows[2]
    short = windows[:2] + [(time[:-100], value[:-100])] + windows[3:]
    with pytest.raises(IbisError, match="spans"):
        ibis.edge_differences(read, "tt", short)


def drop_section(text, keyword):
    """The text without the first section of keyword."""
    lines = text.splitlines()
    start = lines.index(keyword)
    end = next(k for k in range(start + 1, len(lines)) if lines[k].startswith("["))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def test_a_garbled_or_incomplete_file_fails(written):
    text = written[0]
    with pytest.raises(IbisError, match="no falling ramp"):
        ibis.read_edges(re.sub(r"^dV/dt_f.*\n", "", text, flags=re.M))
    with pytest.raises(IbisError, match="no waveform rising to 0 vdd"):
        ibis.read_edges(drop_section(text, "[Rising Waveform]"))
    with pytest.raises(IbisError, match="no \\[Voltage Range\\]"):
        ibis.read_edges(re.sub(r"^\[Voltage Range\].*\n", "", text, flags=re.M))
    rows = [line for line in text.splitlines() if re.match(r"^\s+[0-9]", line)]
    with pytest.raises(IbisError, match="not a row"):
        ibis.read_edges(text.replace(rows[-1], rows[-1].rsplit(" ", 1)[0]))
    with pytest.raises(IbisError, match="not a number"):
        ibis.read_edges(text.replace(rows[-1], rows[-1][:-3] + "abc"))
    with pytest.raises(IbisError, match="25 ohm"):
        ibis.read_edges(text.replace("R_fixture = 50", "R_fixture = 25", 1))
    with pytest.raises(IbisError, match="fixture at"):
        ibis.read_edges(text.replace("V_fixture = 0.00", "V_fixture = 0.60", 1))
    with pytest.raises(IbisError, match="in \\[Ramp\\]"):
        ibis.read_edges(text.replace("R_load = 50", "R_load = 50\nslope 2"))
    with pytest.raises(IbisError, match="dV/dt"):
        ibis.read_edges(re.sub(r"^(dV/dt_r\s+)\S+", r"\g<1>0.36", text, flags=re.M))


@pytest.mark.parametrize("corner", ibis.COLUMNS)
def test_the_committed_file_holds_the_circuits_edges(text, corner, tmp_path, monkeypatch):
    # the file is written on the extracted output stage
    monkeypatch.setenv("SST_TX_DRAWN", "1")
    differences = ibis.check_corner(ibis.read_edges(text), corner, tmp_path)
    mismatches = ibis.edge_mismatches(corner, differences)
    assert not mismatches, "\n".join(mismatches)


# deck parts and file rules

def test_pad_loads():
    sweep = ibis.PadLoad("sweep").lines(1.2)
    assert "vpad txp 0 dc 0 ac 1" in sweep
    assert "vholdn holdn 0 dc 0.6" in sweep and "rholdn txn holdn 50" in sweep
    fixture = ibis.PadLoad("fixture", "dc 1.2").lines(1.2)
    assert "vfix fixture 0 dc 1.2" in fixture and "rfix txp fixture 50" in fixture
    assert "cpadp txp 0 2e-13" in fixture
    with pytest.raises(IbisError, match="unknown pad load"):
        ibis.PadLoad("open").lines(1.2)


def test_vt_schedule_leaves_each_table_its_time():
    edges, step, stop = ibis.vt_schedule()
    # the next edge at the source starts after the table of the one before ends
    assert all(later - earlier > ibis.TABLE_TIME + ibis.drivestate.DATA_EDGE / 2
               for earlier, later in zip(edges, edges[1:]))
    assert edges[1] + ibis.TABLE_TIME < step < edges[2]
    assert stop >= edges[-1] + ibis.TABLE_TIME


def pwl_level(text, at):
    """Level of a pwl(...) source text at the given times."""
    words = re.fullmatch(r"pwl\((.*)\)", text.replace("\n+", " "), re.S).group(1).split()
    values = [float(w[:-1]) * 1e-12 if w.endswith("p") else float(w) for w in words]
    return np.interp(at, values[0::2], values[1::2])


def test_vt_lines_take_one_transition_bit_at_each_edge():
    edges = [1e-9, 3e-9, 5.5e-9]
    sources = ibis.line_sources(edges, 1.2)
    at = np.array([0.5, 1.2, 2.0, 3.2, 4.0, 5.7, 6.5]) * 1e-9
    expected = {"data": [0, 1, 1, 0, 0, 1, 1], "trans": [0, 1, 0, 1, 0, 1, 0],
                "rise": [0, 1, 0, 0, 0, 1, 0], "fall": [0, 0, 0, 1, 0, 0, 0]}
    for name, levels in expected.items():
        assert pwl_level(sources[name], at) == pytest.approx(1.2 * np.array(levels)), name
        assert pwl_level(sources[f"{name}_b"], at) == pytest.approx(1.2 * (1 - np.array(levels))), name
    # each line's edge is DATA_EDGE long and centred on the bit's boundary
    assert pwl_level(sources["trans"], [1.4e-9 - 21e-12, 1.4e-9 + 21e-12]) == pytest.approx([1.2, 0.0])
    with pytest.raises(IbisError, match="one UI apart"):
        ibis.line_sources([1e-9, 1.3e-9], 1.2)


def test_long_lines_fail():
    assert ibis.check_lines("x" * 80 + "\n")
    with pytest.raises(IbisError, match="line 2"):
        ibis.check_lines("ok\n" + "x" * 81 + "\n")


def test_an_upper_case_file_name_is_refused(tmp_path, capsys):
    assert ibis.main(["--out", str(tmp_path / "SST_TX.ibs")]) == 1
    assert "lower-case .ibs" in capsys.readouterr().err
    assert not (tmp_path / "SST_TX.ibs").exists()
