import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from sst_tx import balance, deemph, lines, prbs, wave
from tests.cases.signals import nrz

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "tests" / "lane"
UI = lane.UI
VDD = 1.2

# tx_top stand-in: 1.0 Vppd open circuit behind 50 ohm a side that follows the data line's 100 ps linear
# edges, and the first bit of a word two clk_ser edges after the register launched it. The RC
# channel stand-in has 30 ohm a line, so the pads settle at 1.0 * 80 / 130 and the far end at
# 1.0 * 50 / 130 of the open-circuit swing.
PAD_SWING = 80 / 130
FAR_SWING = 50 / 130
STANDIN_LATENCY = 16
DRIVE = lane.drive(0, 25, 20)


def standin(top="standin_top.spice"):
    files = [CASES / "standin_core.spice", CASES / "standin_pads.spice", CASES / top]
    return lane.Design(files, CASES / "standin_channel.spice", None, "behavioural stand-ins")


def folder_of(path):
    return Path(path).parent


def folder(name):
    path = RUNS / name
    shutil.rmtree(path, ignore_errors=True)
    return path


# measurement on synthetic waveforms

def resampled(grid, pair):
    return np.interp(grid, *pair)


def front_waves(period=lane.WORD, word=lane.FRONT_WORD, skew=0.0):
    # stale bits from reset, the zero word, then the word from 14.3 UI after the clock edge;
    # skew moves every even UI boundary later and every odd one earlier
    grid = np.arange(0, 28e-9, 2e-12)
    clock = nrz([0] + [1, 0] * 8, ui=period / 2, amplitude=VDD / 2, transition=50e-12,
                offset=2.6e-9 - period / 2)
    stale = [0, 0, 1, 0, 1, 1, 0, 0, 0, 0]
    pattern = [(word >> (i % 8)) & 1 for i in range(48)]
    stream = stale + [0] * 8 + pattern
    data = nrz(stream, ui=UI, amplitude=VDD / 2, transition=100e-12, offset=2.6e-9 + (14.3 - 18) * UI,
               jitter=skew)
    return {"time": grid, "v(ck_reg_a)": VDD / 2 + resampled(grid, clock),
            "v(data)": VDD / 2 + resampled(grid, data)}


def test_front_analysis_known_answer():
    word_edge, latency, dcd = lane.analyse_front(front_waves(), VDD)
    assert word_edge == pytest.approx(2.6e-9, abs=1e-12)
    assert latency == pytest.approx(14.3 * UI, abs=1e-12)
    assert dcd == pytest.approx(0.0, abs=0.5e-12)


@pytest.mark.parametrize("skew", [5e-12, -5e-12])
def test_front_analysis_duty_cycle(skew):
    # the stream's bit 0 is even (stale and zero bits come in whole words), and even
    # boundaries late by skew make even UIs shorter by 2 skew and odd ones longer
    _, _, dcd = lane.analyse_front(front_waves(skew=skew), VDD)
    assert dcd == pytest.approx(-4 * skew, abs=0.5e-12)


def test_front_analysis_refuses_wrong_clock_or_pattern():
    with pytest.raises(lane.LaneError, match="period"):
        lane.analyse_front(front_waves(period=3.0e-9), VDD)
    with pytest.raises(lane.LaneError, match="edges near"):
        lane.analyse_front(front_waves(word=0x33), VDD)
    flat = front_waves()
    flat["v(data)"] = np.full_like(flat["time"], 0.1)
    with pytest.raises(lane.LaneError, match="no bits"):
        lane.analyse_front(flat, VDD)


def step_waves(swing=0.5, delay=60e-12, settle=True, fall_edge=100e-12):
    # the data line rises at 0.3 ns and falls 6 UI later; the pads follow with linear edges
    grid = np.arange(0, 0.3e-9 + 12 * UI, 1e-12)
    fall = 0.3e-9 + 6 * UI
    data = VDD * (np.clip((grid - 0.3e-9) / 50e-12 + 0.5, 0, 1) - np.clip((grid - fall) / 50e-12 + 0.5, 0, 1))
    pad = swing * (np.clip((grid - 0.3e-9 - delay) / 100e-12 + 0.5, 0, 1)
                   - np.clip((grid - fall - delay) / fall_edge + 0.5, 0, 1) - 0.5)
    if not settle:
        pad = pad + 0.1 * swing * np.sin(grid / 100e-12)
    return {"time": grid, "v(data)": data, "v(txp)": 0.6 + pad / 2, "v(txn)": 0.6 - pad / 2}


def test_step_analysis_known_answer():
    time, value, delay, swing, edge, common = lane.analyse_step(step_waves(), VDD)
    assert delay == pytest.approx(60e-12, abs=1e-12)
    assert swing == pytest.approx(0.5, abs=1e-6)
    assert edge == pytest.approx(60e-12, abs=1e-12)
    assert common == pytest.approx(0.6, abs=1e-6)
    assert value[-1] == pytest.approx(0.25, abs=1e-6)
    assert np.interp(60e-12, time, value) == pytest.approx(0.0, abs=1e-3)


def test_step_is_the_mean_of_both_edges():
    # a falling edge of 300 ps against a rising one of 100 ps: 100 ps past the middle the
    # rise is done and the fall is 5/6 of the way
    time, value, *_ = lane.analyse_step(step_waves(fall_edge=300e-12), VDD)
    assert np.interp(160e-12, time, value) == pytest.approx(-0.25 + 0.5 * (1 + 5 / 6) / 2, abs=2e-3)


def test_step_analysis_refuses_bad_runs():
    with pytest.raises(lane.LaneError, match="settled"):
        lane.analyse_step(step_waves(settle=False), VDD)
    with pytest.raises(lane.SwingError):
        lane.analyse_step(step_waves(swing=-0.5), VDD)
    waves = step_waves()
    waves["v(data)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError, match="data line rises"):
        lane.analyse_step(waves, VDD)


def delay_waves(**options):
    # the step run's record cut where the delay run stops
    waves = step_waves(**options)
    kept = waves["time"] <= lane.STEP_AT + lane.DELAY_UI * UI
    return {name: values[kept] for name, values in waves.items()}


@pytest.mark.parametrize("delay", [60e-12, 250e-12])
def test_delay_analysis_known_answer(delay):
    assert lane.analyse_delay(delay_waves(delay=delay), VDD) == pytest.approx(delay, abs=1e-12)
    assert lane.analyse_delay(delay_waves(delay=delay), VDD) == pytest.approx(
        lane.analyse_step(step_waves(delay=delay), VDD)[2], abs=1e-15)


def test_delay_analysis_refuses_bad_runs():
    with pytest.raises(lane.LaneError, match="not low"):
        lane.analyse_delay(delay_waves(swing=-0.5), VDD)
    with pytest.raises(lane.LaneError, match="do not cross"):
        lane.analyse_delay(delay_waves(delay=2e-9), VDD)
    waves = delay_waves()
    waves["v(data)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError, match="data line rises 0"):
        lane.analyse_delay(waves, VDD)
    waves = delay_waves()
    del waves["v(txn)"]
    with pytest.raises(KeyError):
        lane.analyse_delay(waves, VDD)


def far_end(sent, latency, fraction, origin, sign=1):
    time, value = nrz(sent, ui=UI, amplitude=0.15, transition=120e-12,
                      offset=origin + (latency + fraction) * UI)
    return {"time": time, "v(far_p)": 0.6 + sign * value / 2, "v(far_n)": 0.6 - sign * value / 2}


def calibrate_on(pad_edge, target, runs=4):
    """The calibration loop of the lane against a pad whose edge is pad_edge(ramp)."""
    tried = []
    ramp = target / 0.6
    for _ in range(runs):
        edge = pad_edge(ramp)
        if abs(edge - target) < 0.01 * target:
            return ramp, edge
        tried.append((ramp, edge))
        ramp = lane.next_ramp(tried, target)
    raise AssertionError(f"no convergence: {tried}")


def test_ramp_converges_with_slowing_in_quadrature():
    # 30 ps of pad slowing against a 47.5 ps target needs a 36.8 ps source edge
    ramp, edge = calibrate_on(lambda r: np.hypot(30e-12, 0.6 * r), 47.5e-12)
    assert abs(0.6 * ramp - np.sqrt(47.5e-12 ** 2 - 30e-12 ** 2)) < 1e-12


def test_ramp_converges_where_the_pad_is_faster_than_the_source():
    # the pad edge at 0.99 of the source's, where the quadrature guess stalls
    ramp, edge = calibrate_on(lambda r: 0.99 * 0.6 * r, 43.9e-12)
    assert abs(0.6 * ramp - 43.9e-12 / 0.99) < 0.5e-12


def test_ramp_near_the_pads_own_slowing():
    # the edge barely moves with the source: 42 ps of slowing against a 43.9 ps target
    ramp, edge = calibrate_on(lambda r: np.hypot(42e-12, 0.6 * r), 43.9e-12, runs=6)
    assert abs(edge - 43.9e-12) < 0.01 * 43.9e-12
    assert ramp >= 0.3 * 43.9e-12 / 0.6


def test_next_ramp_refuses_empty_or_negative_runs():
    with pytest.raises(lane.LaneError):
        lane.next_ramp([], 40e-12)
    with pytest.raises(lane.LaneError):
        lane.next_ramp([(60e-12, -40e-12)], 40e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_lane_analysis_known_answer(sign):
    sent = prbs.prbs(7, 400)
    origin = 2.6e-9
    timing = lane.Timing(origin, 16, 0.3, 0.5, 60e-12, 0.6, 0.0)
    waves = far_end(sent, 16, 0.3, origin, sign)
    figures = lane.analyse_lane(waves, sent, range(10, 23), 22, 22 + 127, origin, timing, DRIVE, 0.0)
    assert figures["bits"] == 127
    assert figures["latency_ui"] == 16
    assert figures["sample_phase_ui"] % 1 == pytest.approx(0.8, abs=0.1)
    if sign > 0:
        assert figures["errors"] == 0 and not figures["inverted"]
        assert figures["eye_height_mv"] == pytest.approx(300, abs=0.5)
        assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    else:
        assert figures["errors"] == 127 and figures["inverted"]
        assert figures["eye_height_mv"] == pytest.approx(-300, abs=0.5)


def test_drive_pins():
    pins = lane.drive(16, 0b101101, 0b000011).pins()
    assert {pin: pins[pin] for pin in deemph.ENABLE_PINS} == deemph.enables(16, 0b101101, 0b000011)
    assert [pins[f"pu{i}"] for i in range(6)] == [1, 0, 1, 1, 0, 1]
    assert [pins[f"pd{i}"] for i in range(6)] == [1, 1, 0, 0, 0, 0]
    assert pins["drv_en"] == 1
    code = balance.code(16, deemph.track(0b101101, 0b000011))
    assert [pins[f"bs{i}"] for i in range(4)] == [(code.steady >> i) & 1 for i in range(4)]
    assert [pins[f"bts{i}"] for i in range(4)] == [(code.trans_steady >> i) & 1 for i in range(4)]
    given = lane.Drive(16, deemph.enables(16, 22, 15), 22, 15, balance.Code(0b1001, 0b0100)).pins()
    assert (given["bs0"], given["bs1"], given["bs3"], given["bts2"], given["bts0"]) == (1, 0, 1, 1, 0)
    assert set(pins) <= set(lane.TOP_PORTS)
    assert lane.TOP_PORTS[13:34] == list(deemph.ENABLE_PINS)
    assert lane.TOP_PORTS[-8:] == ["drv_en", "txp", "txn", "vdd_ck", "vdd_ser", "vdd", "vddtx", "vss"]
    with pytest.raises(lane.LaneError):
        lane.Drive(0, dict(deemph.enables(0, 0, 0), s8_shunt=2), 0, 0).pins()
    with pytest.raises(lane.LaneError):
        lane.Drive(0, {"s15_drive": 1}, 0, 0).pins()
    with pytest.raises(lane.LaneError):
        lane.drive(0, 64, 0).pins()
    with pytest.raises(lane.LaneError):
        lane.Drive(16, deemph.enables(16, 22, 15), 22, 15, 16).pins()


def test_deck_has_a_source_for_each_domain():
    text = lane.deck("t", CASES / "standin_channel.spice", standin(), VDD, DRIVE, ["DC 0"] * 8, None,
                     1e-9, ["v(txp)"], "out.txt")
    for name in lane.SUPPLIES:
        assert f"\nv{name} {name} 0 {VDD}" in text
    assert "\n.option klu" in text


def numbers_of(expression):
    body = expression.replace("\n+ ", " ")
    assert body.startswith("v = pwl(time, ") and body.endswith(")")
    return [float(value) for value in body[len("v = pwl(time, "):-1].split(",")]


def test_behavioural_source_holds_the_pwl_points():
    points = lane.nrz([0.6, 0.9, 0.9, 0.6], [0, 1e-9, 2e-9, 3e-9], 100e-12)
    text = lane.segment_lines.held_pwl(points)
    assert isinstance(text, lane.segment_lines.Behavioural)
    values = numbers_of(text)
    assert values[:-2] == pytest.approx([number for point in points for number in point], rel=1e-6)
    # the last value is held, not carried on along the last edge
    assert values[-2:] == pytest.approx([3.05e-9 + 1.0, 0.6], rel=1e-9)
    assert lane.segment_lines.held_pwl([(0.0, 0.75)]) == "v = 0.75"
    with pytest.raises(lane.segment_lines.LineError):
        lane.segment_lines.held_pwl([])


def test_behavioural_source_runs_as_the_pwl_source():
    # unequal levels and a last edge well before the stop time, where a B-source's pwl() would
    # carry the edge's slope on
    points = lane.nrz([0.6, 0.9, 0.9, 0.5, 0.7], 0.37e-9 + np.arange(5) * UI, 37e-12)
    where = folder("behavioural")
    text = "\n".join(["* B-source against PWL source", f"va a 0 {lane.pwl(points)}", "ra a 0 1k",
                      f"bb b 0 {lane.segment_lines.held_pwl(points)}", "rb b 0 1k", ".control", "set wr_singlescale",
                      "set wr_vecnames", "tran 1p 3n 0 5p", "wrdata out.txt v(a) v(b)", ".endc", ".end"]) + "\n"
    lane.spice.run(text, where, "behavioural")
    waves = wave.load(where / "out.txt")
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert np.max(np.abs(waves["v(a)"] - waves["v(b)"])) < 1e-6
    assert waves["v(b)"][-1] == pytest.approx(0.7, abs=1e-6)
    assert np.interp(0.37e-9 + 1.5 * UI, waves["time"], waves["v(b)"]) == pytest.approx(0.9, abs=1e-6)


def test_deck_writes_b_sources_and_the_release():
    free = lane.segment_lines.Behavioural
    aggressors = [(free("v = 0.7"), "PWL(0 0.5 1n 0.5)"), ("DC 0.6", free("v = 0.4"))]
    text = lane.deck("t", CASES / "standin_channel.spice", standin(), VDD, DRIVE, ["DC 0"] * 8, aggressors,
                     1e-9, ["v(txp)"], "out.txt", release=0.3e-9)
    lines = text.splitlines()
    for line in ("ba1p agg1_src_p 0 v = 0.7", "va1n agg1_src_n 0 PWL(0 0.5 1n 0.5)", "va2p agg2_src_p 0 DC 0.6",
                 "ba2n agg2_src_n 0 v = 0.4", "ra1p agg1_src_p agg1_p 50", "ra2n agg2_src_n agg2_n 50",
                 f"vpor por_src 0 PWL(0 0 3e-10 0 4e-10 {VDD})"):
        assert line in lines
    plain = lane.deck("t", CASES / "standin_channel.spice", standin(), VDD, DRIVE, ["DC 0"] * 8, None,
                      1e-9, ["v(txp)"], "out.txt").splitlines()
    assert f"vpor por_src 0 PWL(0 0 1.9e-09 0 2e-09 {VDD})" in plain


def test_aggressor_sources_known_answer():
    timing = lane.Timing(2.6e-9, 16, 0.3, 0.5, 60e-12, 0.6, 0.0, source_swing=0.8, source_ramp=50e-12)
    sources, patterns, first_edge = lane.aggressor_sources(timing, 0.5, 40)
    skipped, later, same_edge = lane.aggressor_sources(timing, 0.5, 40, 3)

    # symbol 0 leaves at 0.3 + 0.5 UI, and the skipped patterns start three symbols in
    assert first_edge == same_edge == pytest.approx(0.8 * UI)
    for (order, seed), pattern, moved in zip(lane.AGGRESSORS, patterns, later):
        assert np.array_equal(pattern, prbs.prbs(order, 40, seed))
        assert np.array_equal(moved, prbs.prbs(order, 43, seed)[3:])
    assert all(isinstance(value, lane.segment_lines.Behavioural) for pair in sources + skipped for value in pair)

    # each symbol's level at its middle, p above n for a one, 0.8 V / 4 a side
    for (positive, negative), pattern in zip(skipped, later):
        p_values, n_values = numbers_of(positive), numbers_of(negative)
        middles = first_edge + (np.arange(39) + 0.5) * UI
        p_level = np.interp(middles, p_values[::2], p_values[1::2])
        n_level = np.interp(middles, n_values[::2], n_values[1::2])
        assert p_level == pytest.approx(0.6 + (pattern[:39] * 2.0 - 1) * 0.2)
        assert n_level == pytest.approx(0.6 - (pattern[:39] * 2.0 - 1) * 0.2)


def test_timing_without_aggressors_makes_no_calibration_run(monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("calibration run made")

    monkeypatch.setattr(lane, "calibrate", no_run)
    offset = np.arange(-2 * UI, 4 * UI, 1e-12)
    runs = {"front": (2.6e-9, 14.3 * UI, 1e-12, 3.0),
            "step": (offset, np.tanh(offset / 50e-12), 0.5e-9, 0.5, 60e-12, 0.6, 4.0)}
    timing = lane.timing_of("tt", folder("quiet_timing"), standin(), runs, aggressors=False)
    # the first bit at the pad 14.3 UI + 0.5 ns after the word edge
    assert timing.latency == 16
    assert timing.pad_phase == pytest.approx((2.6e-9 / UI + 14.3 + 1.25) % 1.0)
    assert timing.cpu == pytest.approx(7.0)
    assert timing.source_swing == 0.0
    with pytest.raises(AssertionError, match="calibration"):
        lane.timing_of("tt", folder("quiet_timing"), standin(), runs)


def test_front_lines_keep_the_driver_input_only():
    lines = lane.front_lines(standin().files)
    assert not any(" tx_driver" in line for line in lines)
    assert any(line.startswith("xcore ") for line in lines)
    for name in lane.segment_lines.LINES:
        assert f"c{name}_load {name} vss 30f" in lines
    # the pads' sense source reads the data line without loading it
    assert not any(line.split()[0].startswith(("bsense", "asense", "btxp", "rtxp")) for line in lines)


def element_nets(line):
    fields = line.split()
    return fields[1:-1] if fields[0][0].lower() == "x" else fields[1:3]


def loads_by_line(lines):
    """Every element pin on each segment and class line, as (cell or capacitor value, pin index)."""
    found = {name: [] for name in lane.INPUT_LINES}
    for line in lines:
        fields = line.split()
        for index, net in enumerate(element_nets(line)):
            if net in found:
                found[net].append((fields[-1], index))
    return {name: sorted(pins) for name, pins in found.items()}


def test_front_lines_give_each_line_its_load_in_tx_top():
    files = lane.BLOCKS
    _, top = lane.subckt_body(ROOT / "spice" / "tx_top.spice", "tx_top")
    ports, driver = lane.subckt_body(ROOT / "spice" / "tx_driver.spice", "tx_driver")
    flat = []
    for line in top:
        fields = line.split()
        if fields[-1] != "tx_driver":
            flat.append(line)
            continue
        mapping = dict(zip(ports, fields[1:-1]))
        for inner in driver:
            parts = inner.split()
            nets = [mapping.get(net, f"xdrv.{net}") for net in element_nets(inner)]
            flat.append(" ".join([parts[0]] + nets + parts[1 + len(nets):]))
    front = lane.front_lines(files)
    expected = loads_by_line(flat)
    assert loads_by_line(front) == expected
    assert [cell for cell, _ in expected["trans_b"]].count("tx_balance") == 1
    assert all([cell for cell, _ in expected[name]].count("tx_balance") == 1 for name in lines.CLASS_LINES)
    assert [cell for cell, _ in expected["trans"]].count("tx_balance") == 0
    assert [cell for cell, _ in expected["data"]].count("tx_segctl") == 5

    # the pre-drivers and the output stage stay out, and the segment cells' outputs are renamed
    assert not any(line.split()[-1] in ("tx_outstage", "tx_predrv_trim", "tx_predrv_fixed") for line in front)
    segment = next(line for line in front if line.startswith("xc8_load "))
    assert "drvload_c8_pu" in segment.split() and " s8_shunt " in segment


def test_front_lines_refuse_an_unplaced_element_or_a_missing_line(tmp_path):
    pads = (CASES / "standin_pads.spice").read_text()
    clamped = tmp_path / "clamped.spice"
    clamped.write_text(pads.replace("cdata data vss 30f", "cdata data vss 30f\ndclamp vss data dclamp"))
    files = [CASES / "standin_core.spice", clamped, CASES / "standin_top.spice"]
    with pytest.raises(lane.LaneError, match="dclamp"):
        lane.front_lines(files)

    renamed = tmp_path / "renamed.spice"
    renamed.write_text(pads.replace("trans trans_b trans_steady", "trans trans_n trans_steady", 1))
    files = [CASES / "standin_core.spice", renamed, CASES / "standin_top.spice"]
    with pytest.raises(lane.LaneError, match="no ports trans_b"):
        lane.front_lines(files)


def test_nrz_points():
    points = lane.nrz([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 100e-12)
    assert points == [(0.0, 0), (0.95e-9, 0), (1.05e-9, 1), (2.95e-9, 1), (3.05e-9, 0)]


def test_failed_simulation_prints_no_figure(monkeypatch, capsys):
    broken = lane.Design([], CASES / "standin_channel.spice", None, "behavioural stand-ins")
    monkeypatch.setattr(lane, "design", lambda run_folder: broken)
    monkeypatch.setattr(lane, "drive", lambda *args: DRIVE)
    status = lane.main(["--folder", str(folder("broken")), "--fixed-codes"])
    out = capsys.readouterr().out
    assert status != 0
    assert "=" not in out


def test_missing_blocks_fail(monkeypatch, capsys):
    monkeypatch.setattr(lane, "BLOCKS", [ROOT / "spice" / "absent_block.spice"])
    status = lane.main(["--folder", str(folder("missing")), "--fixed-codes"])
    assert status != 0
    assert "=" not in capsys.readouterr().out


# the lane deck in ngspice with the stand-ins

@pytest.fixture(scope="module")
def timing():
    return lane.timing_run("tt", folder("timing"), standin(), VDD, DRIVE)


def test_timing_run_of_standin(timing):
    # first ck4 edge of the stand-in at 2.527 ns, then its clk_ser resistor and two kit buffers
    assert 2.53e-9 < timing.word_edge < 2.8e-9
    assert timing.latency == STANDIN_LATENCY
    assert timing.swing == pytest.approx(PAD_SWING, rel=0.01)
    assert 60e-12 <= timing.edge < 75e-12
    assert timing.common == pytest.approx(0.6, abs=1e-3)
    # the calibrated aggressor source is the stand-in's own: 1.0 Vppd and 100 ps edges
    assert timing.source_swing == pytest.approx(1.0, rel=0.02)
    assert timing.source_ramp == pytest.approx(100e-12, rel=0.1)


@pytest.fixture(scope="module")
def standin_model(timing):
    model, _ = lane.build_model("tt", folder("model"), standin(), timing, 25, 20, settings=[0, 8])
    return model


def test_standin_model_levels(standin_model):
    # the stand-in has no de-emphasis: both settings give the pad's own half swing
    for setting in (0, 8):
        level = standin_model.parameters.levels[setting]
        assert level.transition == pytest.approx(PAD_SWING / 2, rel=0.01)
        assert level.steady == pytest.approx(PAD_SWING / 2, rel=0.01)
    assert standin_model.parameters.aggressor_swing == pytest.approx(PAD_SWING, rel=0.01)


def test_training_side_by_side_gives_the_models_own_choice(standin_model):
    ours = lane.train(standin_model)
    own = lane.txmodel.train(standin_model, lane.AGGRESSOR_PHASES)
    assert (ours.setting, ours.aggressor_phase) == (own.setting, own.aggressor_phase)
    assert ours.by_setting == pytest.approx(own.by_setting, rel=1e-12)
    assert set(ours.by_setting) == {0, 8}
    assert ours.statistical.height == pytest.approx(own.statistical.height, rel=1e-12)


def test_model_levels_take_the_isolated_bits(monkeypatch):
    # the non-transition level is the transition level times the isolated bits' ratio, both
    # polarities averaged: (0.3 + 0.36) / (0.6 + 0.6) = 0.55; one worker, so that the stand-in
    # records what it was asked in this process
    monkeypatch.setenv("SST_TX_WORKERS", "1")
    asked = []

    def isolated_run(corner, where, setup, pu, pd, track=None, settings=(), **kwargs):
        asked.append((pu, pd, track, list(settings)))
        return {8: {"high": (0.6, 0.3), "low": (0.6, 0.36)}}, 0.0

    monkeypatch.setattr(lane.deemph_bench, "isolated_run", isolated_run)
    levels, _ = lane.driver_levels("tt", folder("isolated_levels"), standin(), [0, 8], 25, 20, "weak")
    assert asked == [(25, 20, "weak", [8])]
    assert levels[0].steady == levels[0].transition == pytest.approx(PAD_SWING / 2, rel=0.01)
    assert levels[8].steady == pytest.approx(0.55 * levels[8].transition, rel=1e-9)
    assert levels[8].transition == levels[0].transition


@pytest.fixture(scope="module")
def good_lane(timing, standin_model):
    plot = folder("good") / "eye.png"
    ami_folder = folder("good_ami")
    ami_folder.mkdir(parents=True)
    transmitter = ami_lane(ami_folder, standin_model.parameters.levels[0].transition, 0)
    figures = lane.lane_run("tt", folder("good"), standin(), DRIVE, timing, VDD,
                            compare=127, plot=plot, model=standin_model, ami=transmitter)
    return figures, plot


def test_standin_lane_is_error_free(timing, good_lane):
    figures, plot = good_lane
    # the stand-ins are linear, so the model and the AMI model must land on the same eye
    assert figures["model_eye_error_pct"] < 3
    assert figures["ami_eye_error_pct"] < 3
    assert figures["ami_eye_height_mv"] == pytest.approx(figures["model_eye_height_mv"], rel=0.01)
    assert figures["ami_init_getwave_mv"] < 0.01
    assert figures["bits"] == 127
    assert figures["errors"] == 0
    assert figures["latency_ui"] == STANDIN_LATENCY
    assert not figures["inverted"]
    assert 0.95 * FAR_SWING * 1e3 < figures["eye_height_mv"] < FAR_SWING * 1e3 + 1
    assert 0.9 < figures["eye_width_ui"] <= 1.0
    assert plot.stat().st_size < 100_000

    # aggressor 1 settles at the victim's pad swing
    waves = wave.load(folder_of(plot) / "lane.txt")
    late = waves["time"] > 10e-9
    aggressor = (waves["v(agg1_p)"] - waves["v(agg1_n)"])[late]
    swing = np.percentile(aggressor, 95) - np.percentile(aggressor, 5)
    assert swing == pytest.approx(timing.swing, rel=0.03)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="aggressors 0.556 UI after the victim's pad edges against 0.5 +- 0.05: the stand-in "
                          "pads' adc_bridge starts each edge up to one time step late, which the step's delay "
                          "carries into the aggressors' placement")
def test_standin_aggressors_land_at_the_asked_phase(good_lane):
    figures, _ = good_lane
    assert figures["aggressor_phase_ui"] == pytest.approx(lane.AGGRESSOR_PHASE, abs=0.05)


def test_lane_lead_runs_the_same_lane_earlier(timing, monkeypatch):
    # the stand-in lane released two ckin periods early: the same victim and aggressor bits,
    # 1.6 ns earlier
    lead = 2 * lane.CLOCK
    figures, waves = {}, {}
    for name, value in (("on_time", 0.0), ("early", lead)):
        monkeypatch.setattr(lane, "LANE_LEAD", value)
        where = folder(f"lead_{name}")
        figures[name] = lane.lane_run("tt", where, standin(), DRIVE, timing, VDD, compare=32)
        waves[name] = wave.load(where / "lane.txt")
    for key in ("errors", "bits", "latency_ui"):
        assert figures["early"][key] == figures["on_time"][key]
    assert figures["early"]["errors"] == 0
    assert figures["early"]["eye_height_mv"] == pytest.approx(figures["on_time"]["eye_height_mv"], abs=2)

    # the aggressor pads, which no stand-in gate retimes, carry the same symbols, read late in
    # each symbol, where the edge is over
    early, on_time = waves["early"], waves["on_time"]
    first_edge = (timing.pad_phase + lane.AGGRESSOR_PHASE) % 1.0 * UI
    grid = first_edge + (np.arange(int(early["time"][-1] / UI) - 1) + 0.8) * UI
    shifted = {name: np.interp(grid + lead, on_time["time"], on_time[name]) for name in ("v(agg1_p)", "v(agg1_n)")}
    moved = {name: np.interp(grid, early["time"], early[name]) for name in shifted}
    difference = (moved["v(agg1_p)"] - moved["v(agg1_n)"]) - (shifted["v(agg1_p)"] - shifted["v(agg1_n)"])
    assert np.max(np.abs(difference)) < 0.01 * timing.swing

    # the far end a UI apart over the compared bits
    centres = timing.word_edge + (STANDIN_LATENCY + lane.LATENCY_WINDOW + 1 + np.arange(30) + 0.5) * UI
    far_early = np.interp(centres - lead, early["time"], early["v(far_p)"] - early["v(far_n)"])
    far_on_time = np.interp(centres, on_time["time"], on_time["v(far_p)"] - on_time["v(far_n)"])
    assert np.max(np.abs(far_early - far_on_time)) < 0.02 * FAR_SWING


def test_lane_lead_is_whole_ckin_periods_inside_the_reset(monkeypatch):
    monkeypatch.setattr(lane, "LANE_LEAD", 2 * lane.CLOCK)
    assert lane.lane_lead() == pytest.approx(1.6e-9)
    for wrong in (1.5 * lane.CLOCK, lane.RELEASE + lane.CLOCK, -lane.CLOCK):
        monkeypatch.setattr(lane, "LANE_LEAD", wrong)
        with pytest.raises(lane.LaneError, match="lane lead"):
            lane.lane_lead()


def test_own_step_of_the_chosen_setting(timing, standin_model):
    # the stand-in has no de-emphasis, so setting 8's own step gives setting 8's tap response
    from sst_tx import txmodel
    choice = txmodel.assess(standin_model, 8, [0.5])
    model, again, step = lane.setting_model("tt", folder("own"), standin(), standin_model, choice, 25, 20)
    assert set(model.parameters.setting_steps) == {8}
    assert np.allclose(model.responses(8).even, standin_model.responses(8).even, atol=2e-3)
    assert again.setting == 8 and again.statistical.height == pytest.approx(choice.statistical.height, rel=0.02)
    assert step[2] == pytest.approx(lane.retime("tt", folder("retimed"), standin(), timing, lane.drive(8, 25, 20))
                                    .driver_delay, abs=1e-12)


def test_own_step_is_reused_and_skipped_at_setting_0(timing, standin_model, monkeypatch):
    from sst_tx import txmodel

    def no_run(*args, **kwargs):
        raise AssertionError("step run made")

    monkeypatch.setattr(lane, "step_run", no_run)
    choice = txmodel.assess(standin_model, 0, [0.5])
    model, again, step = lane.setting_model("tt", folder("own0"), standin(), standin_model, choice, 25, 20)
    assert model is standin_model and again is choice and step is None
    fake = (None, None, 321e-12, None, None, None, 4.0)
    moved = lane.retime("tt", folder("reused"), standin(), timing, lane.drive(8, 25, 20), fake)
    assert moved.driver_delay == 321e-12
    assert moved.cpu == timing.cpu + 4.0


def test_own_step_against_the_data_keeps_the_taps(standin_model, monkeypatch):
    from sst_tx import txmodel
    asked = []

    def inverted(corner, folder, design, pu, pd, setting=0, track=None):
        asked.append(setting)
        return lane.analyse_step(step_waves(swing=-0.5), VDD)

    monkeypatch.setattr(lane, "step_run", inverted)
    choice = txmodel.assess(standin_model, 8, [0.5])
    model, again, step = lane.setting_model("tt", folder("own_inverted"), standin(), standin_model, choice, 25, 20)
    assert asked == [8]
    assert model is standin_model and again is choice and step is None

    # any other failure of the own step still stops the bench
    def unsettled(corner, folder, design, pu, pd, setting=0, track=None):
        return lane.analyse_step(step_waves(settle=False), VDD)

    monkeypatch.setattr(lane, "step_run", unsettled)
    with pytest.raises(lane.LaneError, match="settled"):
        lane.setting_model("tt", folder("own_unsettled"), standin(), standin_model, choice, 25, 20)


# The fault cases compare 32 bits only, to keep the test short; they prove that the
# bench sees the fault, not any error rate.

def test_inverted_standin_is_caught(timing):
    figures = lane.lane_run("tt", folder("inverted"), standin("standin_top_inverted.spice"),
                            DRIVE, timing, VDD, compare=32)
    assert figures["inverted"]
    assert figures["errors"] == figures["bits"] == 32


def test_dropped_bit_is_caught(timing):
    figures = lane.lane_run("tt", folder("dropped"), standin("standin_top_dropped.spice"),
                            DRIVE, timing, VDD, compare=32)
    sent = prbs.prbs(lane.VICTIM[0], 400, lane.VICTIM[1])
    first = STANDIN_LATENCY + lane.LATENCY_WINDOW + 1
    index = np.arange(first, first + 32) - STANDIN_LATENCY
    expected = int(np.count_nonzero((index % 8 == 5) & (sent[index] != sent[index - 1])))
    assert expected > 0
    assert figures["latency_ui"] == STANDIN_LATENCY
    assert figures["errors"] == expected


def test_sweep_table_records_failures():
    import deemph_sweep
    good = {"bits": 140, "errors": 0, "eye_height_mv": 312.4, "eye_width_ui": 0.714,
            "latency_ui": 21, "cpu_s": 190.0}
    worse = dict(good, eye_height_mv=280.0)
    text = deemph_sweep.table("tt", "schematic", 140, [
        (8, good, None, 1.0), (4, None, "SimulationError: timestep | too small", 1.0), (0, worse, None, 1.0)])
    rows = [line for line in text.splitlines() if line.startswith("| ") and "setting" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["0", "4", "8"]
    assert all(row.count("|") == 9 for row in rows)
    assert "failed: SimulationError: timestep / too small" in rows[1]
    assert "312 mVppd at setting 8" in text


# the AMI model on the stand-in's model

def ami_lane(tmp_path, transition, setting, delay=0.0):
    from sst_tx import ami, amiparams, txmodel
    rows = []
    for k in amiparams.SETTINGS:
        level = txmodel.Levels(transition, transition * (1 - k / 32))
        main, post = amiparams.taps(level)
        rows.append(amiparams.Row(k, level.transition, level.steady, main, post, delay if k else 0.0))
    path = amiparams.write(tmp_path / "taps.txt", "tt", rows, "a stand-in test table")
    return lane.AmiLane(ami.build(path, tmp_path), rows[setting])


@pytest.mark.parametrize("setting", [0, 8])
def test_ami_far_end_is_the_models_on_the_same_bits(tmp_path, standin_model, setting):
    from dataclasses import replace
    from sst_tx import prbs, txmodel
    transition = standin_model.parameters.levels[0].transition
    levels = dict(standin_model.parameters.levels)
    levels[8] = txmodel.Levels(transition, transition * 0.75)
    model = txmodel.Model(replace(standin_model.parameters, levels=levels))
    bits = prbs.prbs(7, 60)
    time, expected = txmodel.waveform(model.responses(setting), bits)
    found = ami_lane(tmp_path, transition, setting).far_end(model, bits)[:expected.size]
    assert np.max(np.abs(found - expected)) < 0.01 * np.max(np.abs(expected))

    # a post-cursor of the wrong sign or a lost one shows
    if setting == 8:
        _, flat = txmodel.waveform(model.responses(0), bits)
        assert np.max(np.abs(found - flat)) > 0.2 * np.max(np.abs(expected))


def test_ami_post_delay_moves_the_far_end(tmp_path, standin_model):
    from sst_tx import prbs
    transition = standin_model.parameters.levels[0].transition
    bits = prbs.prbs(7, 40)
    on_time = ami_lane(tmp_path / "a", transition, 16).far_end(standin_model, bits)
    late = ami_lane(tmp_path / "b", transition, 16, delay=0.25).far_end(standin_model, bits)
    # the post-cursor edge of a delay of a quarter UI lands 100 samples later
    moved = np.max(np.abs(late - on_time))
    assert moved > 0.05 * np.max(np.abs(on_time))
    shifted = ami_lane(tmp_path / "c", transition, 16).far_end(standin_model, bits)
    assert np.array_equal(shifted, on_time)


def test_block_cpu_figures_sum_by_label(monkeypatch):
    monkeypatch.setattr(lane, "SPENT", {})
    lane.spent("calibration0", 1.5)
    lane.spent("calibration1", 2.5)
    lane.spent("own step", 7.0)
    lane.spent("lane", 100.0)
    figures = lane.spent_figures("lane")
    assert figures["cpu_calibration_s"] == pytest.approx(4.0)
    assert figures["cpu_own_step_s"] == pytest.approx(7.0)
    assert figures["cpu_lane_s"] == pytest.approx(100.0)
    assert figures["cpu_blocks_s"] == pytest.approx(11.0)

    # the model bench has no lane transient, so every run counts as a block run
    assert lane.spent_figures(None)["cpu_blocks_s"] == pytest.approx(111.0)


def test_energy_serializer_row_holds_the_line_supply(tmp_path):
    import energy
    assert energy.line_supply(lane.BLOCKS) == energy.DOMAINS["serializer"] == "vdd_ser"
    top = (ROOT / "spice" / "tx_top.spice").read_text()
    moved = tmp_path / "tx_top.spice"
    moved.write_text(top.replace("vdd_ser vdd_ser vss tx_ser8", "vdd_ser vdd vss tx_ser8"))
    assert energy.line_supply(lane.BLOCKS[:2] + [moved]) == "vdd"
    moved.write_text(top.replace(" tx_ser8\n", " tx_ser8_other\n"))
    with pytest.raises(energy.EnergyError):
        energy.line_supply(lane.BLOCKS[:2] + [moved])


def test_step_bits_put_one_run_of_ones_at_step_at():
    stop = lane.STEP_AT + 2 * lane.STEP_UI * UI
    stream, start = lane.step_bits(stop)
    assert start + UI == pytest.approx(lane.STEP_AT)
    assert stream == [0] + [1] * lane.STEP_UI + [0] * lane.STEP_UI
    assert start + len(stream) * UI >= stop
    found = lane.segment_lines.sequences(stream)
    assert found["rise"].index(1) == 1 and found["fall"].index(1) == 1 + lane.STEP_UI
    assert found["trans"].count(1) == 2

    # the delay run stops while the ones are still on
    short, _ = lane.step_bits(lane.STEP_AT + lane.DELAY_UI * UI)
    assert short[:lane.STEP_UI + 1] == [0] + [1] * lane.STEP_UI
