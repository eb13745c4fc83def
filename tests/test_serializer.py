import numpy as np
import pytest

from sst_tx import serbench, spice, wave
from sst_tx.serbench import UI, MeasurementError

# 0x12 and 0xED hold isolated ones and zeros in even and odd UIs; 0xB4 is a third word
WORDS = [0x12, 0xED, 0xB4]
RELEASE = 1.25e-9
STOP = 20e-9


def nrz(bits, ui=UI, edge=30e-12, start=0.0, vdd=1.2):
    """Piecewise-linear NRZ waveform of bits, each UI starting at start + n*ui."""
    time = [start]
    value = [bits[0] * vdd]
    for index in range(1, len(bits)):
        boundary = start + index * ui
        time += [boundary - edge / 2, boundary + edge / 2]
        value += [bits[index - 1] * vdd, bits[index] * vdd]
    time.append(start + len(bits) * ui)
    value.append(bits[-1] * vdd)
    return np.array(time), np.array(value)


# Known answers of the measurements

def test_word_bits_leave_bit_zero_first():
    assert serbench.word_bits([0x12]) == [0, 1, 0, 0, 1, 0, 0, 0]
    assert serbench.word_bits([0x01, 0x80]) == [1] + [0] * 14 + [1]


def test_ui_levels_read_a_known_stream():
    bits = [0, 1, 0, 0, 1, 1, 0, 1]
    time, value = nrz(bits)
    levels, samples = serbench.ui_levels(time, value, np.arange(len(bits)) * UI, 1.2)
    assert levels.tolist() == [[bit] * 3 for bit in bits]
    assert samples.shape == (8, 3)


def test_ui_levels_on_a_shifted_grid_disagree_or_fail():
    bits = [0, 1, 0, 1, 0, 1]
    time, value = nrz(bits)
    starts = np.arange(len(bits) - 1) * UI + 0.4 * UI
    levels, _ = serbench.ui_levels(time, value, starts, 1.2)
    assert np.all(levels[:, 0] != levels[:, 2])
    with pytest.raises(MeasurementError):
        serbench.ui_levels(time, value, starts + 0.1 * UI, 1.2)


def test_ui_levels_reject_mid_rail():
    time = np.linspace(0, 4 * UI, 401)
    with pytest.raises(MeasurementError):
        serbench.ui_levels(time, np.full_like(time, 0.6), [0.0, UI], 1.2)
    with pytest.raises(MeasurementError):
        serbench.ui_levels(time, np.full_like(time, 0.6 + 0.15 * 1.2), [0.0], 1.2)


def test_ui_levels_outside_record_fail():
    time, value = nrz([1, 0])
    with pytest.raises(wave.WaveformError):
        serbench.ui_levels(time, value, [5 * UI], 1.2)


def test_ui_boundaries_find_stream_delay():
    rise = np.arange(10) * 2 * UI
    fall = rise + UI
    edges = np.array([1, 2, 4, 7]) * UI + 120e-12
    starts, delay = serbench.ui_boundaries(rise, fall, edges)
    assert delay == pytest.approx(120e-12, abs=1e-15)
    assert starts[0] == pytest.approx(120e-12, abs=1e-15)
    assert np.diff(starts) == pytest.approx(np.full(19, UI), abs=1e-15)


def test_ui_boundaries_reject_uneven_clock_and_no_edges():
    rise = np.array([0, 2, 4, 6]) * UI
    with pytest.raises(MeasurementError):
        serbench.ui_boundaries(rise, rise + 0.5 * UI, [UI])
    with pytest.raises(MeasurementError):
        serbench.ui_boundaries(rise, rise + UI, [])


def test_late_mismatches_accept_only_one_ui_late():
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0])
    main = np.repeat(bits[1:, None], 3, axis=1)
    late = np.repeat(bits[:-1, None], 3, axis=1)
    assert serbench.late_mismatches(main, late).size == 0
    early = np.vstack([main[1:], main[-1:]])
    assert serbench.late_mismatches(main, early).size > 0
    assert serbench.late_mismatches(main, main).size > 0
    assert serbench.late_mismatches(main, 1 - late).size == main.shape[0] - 1


def test_late_mismatches_catch_half_ui_overlap():
    bits = np.array([0, 1, 0, 1, 1, 0])
    main = np.repeat(bits[:, None], 3, axis=1)
    post = np.vstack([main[:1], main[:-1]]).copy()
    # next bit showing over the last quarter of UI 3, as a dp from the first latches would
    post[3, 2] = main[3, 2]
    assert serbench.late_mismatches(main, post).tolist() == [3]


def test_late_mismatches_reject_garbled_input():
    with pytest.raises(MeasurementError):
        serbench.late_mismatches(np.zeros((4, 3)), np.zeros((3, 3)))
    with pytest.raises(MeasurementError):
        serbench.late_mismatches(np.zeros((1, 3)), np.zeros((1, 3)))


def test_find_sequence_known_place_and_failures():
    stream = [0, 0, 1, 0, 1, 1, 0, 0, 0]
    assert serbench.find_sequence(stream, [1, 0, 1, 1]) == 2
    with pytest.raises(MeasurementError):
        serbench.find_sequence(stream, [1, 1, 0, 1])
    with pytest.raises(MeasurementError):
        serbench.find_sequence(stream, [0, 0])
    with pytest.raises(MeasurementError):
        serbench.find_sequence(stream, [])


def test_level_margin_takes_the_worst_in_either_order():
    assert serbench.level_margin([1.1, 0.9, 0.1], 1.2) == pytest.approx(0.25)
    assert serbench.level_margin([0.1, 0.9, 1.1], 1.2) == pytest.approx(0.25)
    assert serbench.level_margin([0.3, 1.2], 1.2) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        serbench.level_margin([], 1.2)


def test_settle_leads_of_known_changes():
    rise = np.arange(6) * 2 * UI
    fall = rise + UI
    changes = fall[:3] + np.array([50e-12, 120e-12, 80e-12])
    leads = serbench.settle_leads(changes, fall, rise)
    assert leads == pytest.approx(UI - np.array([50e-12, 120e-12, 80e-12]), abs=1e-15)
    assert serbench.settle_leads(changes[::-1], fall, rise).min() == pytest.approx(UI - 120e-12)


def test_settle_leads_reject_changes_while_selected():
    rise = np.arange(6) * 2 * UI
    fall = rise + UI
    with pytest.raises(MeasurementError):
        serbench.settle_leads([rise[2] + 50e-12], fall, rise)
    with pytest.raises(MeasurementError):
        serbench.settle_leads([-1e-12], fall, rise)
    with pytest.raises(MeasurementError):
        serbench.settle_leads([], fall, rise)


def test_mean_power_of_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5.05e-9, -1e-3, -3e-3)
    assert serbench.mean_power(time, current, 1.2, 0, 5e-9) == pytest.approx(1.2e-3, rel=1e-3)
    assert serbench.mean_power(time, current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3, rel=0.02)
    with pytest.raises(MeasurementError):
        serbench.mean_power(time, current, 1.2, 0, 11e-9)


def test_register_sources_change_between_clk_ser_edges():
    text = serbench.register_sources(1.2, [0x01, 0x00], RELEASE)
    line = next(row for row in text.splitlines() if row.startswith("vd0 "))
    change = float(line.split()[5])
    launch = serbench.first_clock_rise_after(RELEASE) + 2 * serbench.PERIOD
    # half a clk_ser period after the nominal first clk_ser edge
    assert change - launch == pytest.approx(0.4e-9 + serbench.WORD / 2, abs=1e-12)


# Transistor runs

@pytest.fixture(scope="module", params=["tt", "slow", "fast"])
def run(request):
    corner = request.param
    folder = spice.BUILD / "ser" / f"stream_{corner}"
    waves = serbench.simulate(corner, folder, [RELEASE], STOP, words=WORDS)
    return corner, waves


def streams(waves):
    """UI grid of dm from the first clk_ser edge to one UI before the end of the run."""
    time = waves["time"]
    vdd = waves["vdd"]
    ck_rise = wave.crossings(time, waves["v(ck)"], vdd / 2, +1)
    ck_fall = wave.crossings(time, waves["v(ck)"], vdd / 2, -1)
    clk_ser = wave.crossings(time, waves["v(clk_ser)"], vdd / 2, +1)
    begin = clk_ser[0]
    ck_rise = ck_rise[ck_rise > begin]
    ck_fall = ck_fall[ck_fall > begin]
    dm_edges = wave.crossings(time, waves["v(dm)"], vdd / 2)
    dp_edges = wave.crossings(time, waves["v(dp)"], vdd / 2)
    starts, delay = serbench.ui_boundaries(ck_rise, ck_fall, dm_edges[dm_edges > begin])
    _, delay_dp = serbench.ui_boundaries(ck_rise, ck_fall, dp_edges[dp_edges > begin])
    keep = starts + UI < time[-1]
    on_rise = np.isin(starts - delay, ck_rise)[keep]
    duty = serbench.duty_cycle(ck_rise, ck_fall)
    return dict(starts=starts[keep], on_rise=on_rise, delay=delay, delay_dp=delay_dp,
                clk_ser=clk_ser, duty=duty)


def test_dp_is_dm_one_ui_late(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    grid = streams(waves)
    starts = grid["starts"]
    main, main_samples = serbench.ui_levels(time, waves["v(dm)"], starts, vdd)
    post, post_samples = serbench.ui_levels(time, waves["v(dp)"], starts, vdd)
    bits = main[:, 1]
    isolated = [n for n in range(1, len(bits) - 1) if bits[n - 1] != bits[n] != bits[n + 1]]
    margin = serbench.level_margin(np.concatenate([main_samples, post_samples]), vdd)
    print(f"{corner}: {len(starts)} UIs, {len(isolated)} isolated bits, ck to dm "
          f"{grid['delay'] * 1e12:.1f} ps, ck to dp {grid['delay_dp'] * 1e12:.1f} ps, "
          f"worst sample {margin:.3f} vdd from mid-rail")
    assert {bits[n] for n in isolated} == {0, 1}
    assert {n % 2 for n in isolated if bits[n]} == {0, 1}
    assert {n % 2 for n in isolated if not bits[n]} == {0, 1}
    assert serbench.late_mismatches(main, post).tolist() == []
    assert abs(grid["delay_dp"] - grid["delay"]) < 10e-12
    assert margin > 0.3

    # every edge sits on its grid boundary, so no edge is timed by the data
    for name in ["dm", "dp"]:
        edges = wave.crossings(time, waves[f"v({name})"], vdd / 2)
        edges = edges[(edges > starts[0] - UI / 2) & (edges < starts[-1] + UI / 2)]
        index = np.clip(np.searchsorted(starts, edges - UI / 2), 0, len(starts) - 1)
        offset = edges - starts[index]
        rising = grid["on_rise"][index]
        # UIs that start on rising ck are longer than the others by twice this
        skew = (grid["duty"] - 0.5) * 2 * UI + offset[~rising].mean() - offset[rising].mean()
        print(f"{corner}: {name} edges {offset.min() * 1e12:+.1f} to {offset.max() * 1e12:+.1f} ps "
              f"from the dm grid, UIs alternate by {2 * skew * 1e12:+.1f} ps")
        assert np.max(np.abs(offset)) < 0.1 * UI
        assert abs(2 * skew) < 12e-12


def test_inputs_settle_half_a_ui_before_select(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    begin = wave.crossings(time, waves["v(clk_ser)"], vdd / 2, +1)[1]
    worst = {}
    for mux, (clock, ratio) in serbench.MUXES.items():
        rise = wave.crossings(time, waves[f"v({clock})"], vdd / 2, +1)
        fall = wave.crossings(time, waves[f"v({clock})"], vdd / 2, -1)
        held_high, held_low = serbench.retimed_nets(mux)
        leads = []
        for net, opening, selecting in [(held_high, fall, rise), (held_low, rise, fall)]:
            changes = wave.crossings(time, waves[f"v({net})"], vdd / 2)
            changes = changes[(changes > begin) & (changes < selecting[-1])]
            leads.append(serbench.settle_leads(changes, opening, selecting))
        lead = min(leads[0].min(), leads[1].min()) / (ratio * UI)
        stage = {4: "8:4", 2: "4:2", 1: "2:1"}[ratio]
        worst[stage] = min(worst.get(stage, np.inf), lead)
    print(f"{corner}: earliest select after a retimed input settles, in output UIs: "
          + ", ".join(f"{stage} {lead:.3f}" for stage, lead in worst.items()))
    assert min(worst.values()) >= 0.5


def test_bit_zero_leaves_first(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    grid = streams(waves)
    starts = grid["starts"]
    clk_ser = grid["clk_ser"]
    main, _ = serbench.ui_levels(time, waves["v(dm)"], starts, vdd, fractions=(0.5,))
    first = serbench.find_sequence(main[:, 0], serbench.word_bits(WORDS))

    # latency from the register launch of word 1 (every bit changes) to its bit 0 on dm
    launch = clk_ser[1]
    changes = [wave.crossings(time, waves[f"v(ser{bit})"], vdd / 2) for bit in range(8)]
    settled = max(bit_changes[(bit_changes > launch) & (bit_changes < launch + UI * 4)].max()
                  for bit_changes in changes)
    latency = starts[first + 8] - settled
    print(f"{corner}: word 0 leaves at UI {first}, ser settles {(settled - launch) * 1e12:.0f} ps "
          f"after clk_ser, ser to dm latency {latency * 1e9:.3f} ns")
    assert 0 < latency < 3 * serbench.WORD


def test_clock_and_serializer_power(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    clk_ser = streams(waves)["clk_ser"]
    # two clk_ser periods, one whole clk_word period, while words 1 and 2 pass
    start, stop = clk_ser[1], clk_ser[3]
    clocks = serbench.mean_power(time, waves["i(vdd_clk)"], vdd, start, stop)
    serializer = serbench.mean_power(time, waves["i(vdd_ser)"], vdd, start, stop)
    print(f"{corner}: clocks {clocks * 1e3:.3f} mW, serializer {serializer * 1e3:.3f} mW")
    assert 0 < clocks < 1.5e-3
    assert 0 < serializer < 1.5e-3
