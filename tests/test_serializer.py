import numpy as np
import pytest

from sst_tx import lines as segment_lines, prbs, serbench, spice, wave
from sst_tx.serbench import UI, MeasurementError

# 0x12 and 0xED hold isolated ones and zeros in even and odd UIs; 0xB4 is a third word
WORDS = [0x12, 0xED, 0xB4]
RELEASE = 1.25e-9

# 16 words of PRBS7 after them, a whole period and one bit more. The reset's zeros ahead of word 0
# are the two bits of history the class lines need.
PRBS_BITS = 128
# One run a corner sends WORDS and then the PRBS7 words: 61.5 ns held the PRBS7 words alone, and
# the three words add 9.6 ns.
STOP = 71.1e-9
ALL_LINES = segment_lines.LINES + segment_lines.CLASS_LINES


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


def synthetic_lines(bits):
    expected = segment_lines.sequences(bits)
    found = {name: np.repeat(np.array(levels)[:, None], 3, axis=1) for name, levels in expected.items()}
    return found, expected


def test_line_mismatches_accept_the_functions_of_the_bits():
    found, expected = synthetic_lines([int(b) for b in prbs.prbs(7, 40)])
    assert set(expected) == set(ALL_LINES)
    assert all(ui == [] for ui in serbench.line_mismatches(found, expected).values())


def test_line_mismatches_catch_a_line_one_ui_late():
    bits = [int(b) for b in prbs.prbs(7, 40)]
    found, expected = synthetic_lines(bits)
    for name in ("rise", "trans_steady"):
        late = dict(found)
        late[name] = np.vstack([found[name][:1], found[name][:-1]])
        missed = serbench.line_mismatches(late, expected)
        changes = [n for n in range(1, len(bits)) if expected[name][n] != expected[name][n - 1]]
        assert missed[name] == changes
        assert all(ui == [] for line, ui in missed.items() if line != name)


def test_line_mismatches_catch_swapped_complements_and_one_bad_sample():
    found, expected = synthetic_lines([int(b) for b in prbs.prbs(7, 40)])
    swapped = dict(found, trans=found["trans_b"], trans_b=found["trans"])
    missed = serbench.line_mismatches(swapped, expected)
    assert missed["trans"] == missed["trans_b"] == list(range(40))
    # the next bit showing over the last quarter of UI 7 only
    early = dict(found)
    early["data"] = found["data"].copy()
    early["data"][7, 2] = 1 - early["data"][7, 2]
    assert serbench.line_mismatches(early, expected)["data"] == [7]


def test_line_mismatches_reject_missing_or_garbled_lines():
    found, expected = synthetic_lines([0, 1, 1, 0, 1, 0, 0])
    for bad in ({k: v for k, v in found.items() if k != "fall_b"},
                dict(found, rise=found["rise"][:-1]),
                dict(found, rise=found["rise"][:, 0]),
                dict(found, rise=found["rise"] * 2)):
        with pytest.raises(MeasurementError):
            serbench.line_mismatches(bad, expected)
    with pytest.raises(MeasurementError):
        serbench.line_mismatches({}, {})


def test_retimed_nets_name_every_mux_of_tx_ser8():
    text = serbench.SER8.read_text()
    instances = {line.split()[0][len("xmux_"):] for line in text.splitlines() if line.startswith("xmux_")}
    assert instances == set(serbench.MUXES)
    assert serbench.retimed_nets("even") == ("xser.xmux_even.a_held", "xser.q_held")
    assert serbench.retimed_nets("trans_b") == ("xser.xmux_trans_b.a_held", "xser.nc_trans_b")
    with pytest.raises(MeasurementError):
        serbench.retimed_nets("dm")


# Transistor runs

_RUNS = {}


def stream_run(corner):
    """WORDS and then the PRBS7 words at a corner, simulated once for every test that reads them."""
    if corner not in _RUNS:
        folder = spice.BUILD / "ser" / f"stream_{corner}"
        waves = serbench.simulate(corner, folder, [RELEASE], STOP, words=WORDS + prbs_words())
        print(f"{corner}: run of {STOP * 1e9:.1f} ns took {waves['cpu_s']:.1f} CPU s")
        _RUNS[corner] = waves
    return corner, _RUNS[corner]


@pytest.fixture(scope="module", params=["tt", "slow", "fast"])
def run(request):
    return stream_run(request.param)


def corners(misses):
    """The three corners for a fixture's indirect parameter, each listed miss a strict xfail with its figure."""
    return [pytest.param(corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=misses[corner]))
            if corner in misses else corner for corner in ("tt", "slow", "fast")]


# the half-rate decode settles after the line multiplexers' a latches close
SETTLE_MISSES = {
    "slow": "the line multiplexers' a inputs settle under 0.5 UI ahead of their select at slow "
            "(0.238 UI at xmux_steady_trans, last run with three class lines)",
}
LINE_MISSES = {
    "slow": "every line matches on every UI of PRBS7 at slow, but the worst sample of the lines at 0.25, "
            "0.5 and 0.75 UI comes 0.283 vdd from mid-rail, under 0.3",
}
GRID_MISSES = {}
CLOCK_MISSES = {corner: f"clocks {power} mW at {corner}, over their 1.5 mW allocation"
                for corner, power in (("tt", "2.266"), ("slow", "2.079"), ("fast", "2.717"))}
LINE_POWER_MISSES = {corner: f"line decode and line multiplexers {power} mW at {corner}, over 1.0 mW"
                     for corner, power in (("fast", "1.259"),)}


def prbs_words():
    return prbs.words(prbs.prbs(7, PRBS_BITS), 8)


def streams(waves):
    """UI grid of data from the first clk_ser edge to one UI before the end of the run."""
    time = waves["time"]
    vdd = waves["vdd"]
    ck_rise = wave.crossings(time, waves["v(ck)"], vdd / 2, +1)
    ck_fall = wave.crossings(time, waves["v(ck)"], vdd / 2, -1)
    clk_ser = wave.crossings(time, waves["v(clk_ser)"], vdd / 2, +1)
    begin = clk_ser[0]
    ck_rise = ck_rise[ck_rise > begin]
    ck_fall = ck_fall[ck_fall > begin]
    edges = wave.crossings(time, waves["v(data)"], vdd / 2)
    starts, delay = serbench.ui_boundaries(ck_rise, ck_fall, edges[edges > begin])
    keep = starts + UI < time[-1]
    on_rise = np.isin(starts - delay, ck_rise)[keep]
    duty = serbench.duty_cycle(ck_rise, ck_fall)
    return dict(starts=starts[keep], on_rise=on_rise, delay=delay, clk_ser=clk_ser, duty=duty)


@pytest.mark.parametrize("run", corners(LINE_MISSES), indirect=True)
def test_lines_carry_their_functions_over_prbs7(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    starts = streams(waves)["starts"]
    bits = serbench.word_bits(WORDS + prbs_words())
    data, _ = serbench.ui_levels(time, waves["v(data)"], starts, vdd, fractions=(0.5,))
    first = serbench.find_sequence(data[:, 0], bits)

    compared = starts[first:first + len(bits)]
    expected = segment_lines.sequences(bits, previous=0, before=0)
    # read at mid-rail, so that a late line counts as missed UIs and its margin is printed
    found, samples = {}, []
    for name in ALL_LINES:
        found[name], read = serbench.ui_levels(time, waves[f"v({name})"], compared, vdd, margin=0.0)
        samples.append(read)
    missed = {name: ui for name, ui in serbench.line_mismatches(found, expected).items() if ui}
    margin = serbench.level_margin(np.concatenate(samples), vdd)
    print(f"{corner}: {len(compared)} UIs of {len(ALL_LINES)} lines compared at 0.25, 0.5 and 0.75 UI, "
          f"worst sample {margin:.3f} vdd from mid-rail"
          + "".join(f", {name} misses {len(ui)} UIs" for name, ui in missed.items()))
    assert len(compared) >= prbs.period(7)
    assert missed == {}
    assert margin > 0.3


@pytest.mark.parametrize("run", corners(GRID_MISSES), indirect=True)
def test_data_edges_sit_on_the_grid(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    grid = streams(waves)
    starts = grid["starts"]
    main, main_samples = serbench.ui_levels(time, waves["v(data)"], starts, vdd, margin=0.0)
    complement, complement_samples = serbench.ui_levels(time, waves["v(data_b)"], starts, vdd, margin=0.0)
    bits = main[:, 1]
    isolated = [n for n in range(1, len(bits) - 1) if bits[n - 1] != bits[n] != bits[n + 1]]
    margin = serbench.level_margin(np.concatenate([main_samples, complement_samples]), vdd)
    print(f"{corner}: {len(starts)} UIs, {len(isolated)} isolated bits, ck to data "
          f"{grid['delay'] * 1e12:.1f} ps, worst sample {margin:.3f} vdd from mid-rail")

    # every edge sits on its grid boundary, so no edge is timed by the data
    offsets, skews = [], []
    for name in ["data", "data_b"]:
        edges = wave.crossings(time, waves[f"v({name})"], vdd / 2)
        edges = edges[(edges > starts[0] - UI / 2) & (edges < starts[-1] + UI / 2)]
        index = np.clip(np.searchsorted(starts, edges - UI / 2), 0, len(starts) - 1)
        offset = edges - starts[index]
        rising = grid["on_rise"][index]
        # UIs that start on rising ck are longer than the others by twice this
        skew = (grid["duty"] - 0.5) * 2 * UI + offset[~rising].mean() - offset[rising].mean()
        print(f"{corner}: {name} edges {offset.min() * 1e12:+.1f} to {offset.max() * 1e12:+.1f} ps "
              f"from the data grid, UIs alternate by {2 * skew * 1e12:+.1f} ps")
        offsets.append(np.max(np.abs(offset)))
        skews.append(abs(2 * skew))

    assert {bits[n] for n in isolated} == {0, 1}
    assert {n % 2 for n in isolated if bits[n]} == {0, 1}
    assert {n % 2 for n in isolated if not bits[n]} == {0, 1}
    assert np.array_equal(complement, 1 - main)
    assert margin > 0.3
    assert max(offsets) < 0.1 * UI
    assert max(skews) < 12e-12


@pytest.mark.parametrize("run", corners(SETTLE_MISSES), indirect=True)
def test_inputs_settle_half_a_ui_before_select(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    begin = wave.crossings(time, waves["v(clk_ser)"], vdd / 2, +1)[1]
    worst, late = {}, {}
    for mux, (clock, ratio, stage) in serbench.MUXES.items():
        rise = wave.crossings(time, waves[f"v({clock})"], vdd / 2, +1)
        fall = wave.crossings(time, waves[f"v({clock})"], vdd / 2, -1)
        for side, net, opening, selecting in zip("ab", serbench.retimed_nets(mux), (fall, rise), (rise, fall)):
            changes = wave.crossings(time, waves[f"v({net})"], vdd / 2)
            changes = changes[(changes > begin) & (changes < selecting[-1])]
            try:
                lead = serbench.settle_leads(changes, opening, selecting).min() / (ratio * UI)
            except serbench.LateInput as error:
                late[f"{mux} {side}"] = str(error)
                continue
            worst[stage] = min(worst.get(stage, (np.inf, "")), (lead, f"{mux} {side}"))
    print(f"{corner}: earliest select after a retimed input settles, in output UIs: "
          + ", ".join(f"{stage} {lead:.3f} ({name})" for stage, (lead, name) in worst.items())
          + "".join(f"; {name} input {text}" for name, text in late.items()))
    assert late == {}
    assert set(worst) == {stage for _, _, stage in serbench.MUXES.values()}
    assert min(lead for lead, _ in worst.values()) >= 0.5


def test_bit_zero_leaves_first(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    grid = streams(waves)
    starts = grid["starts"]
    clk_ser = grid["clk_ser"]
    main, _ = serbench.ui_levels(time, waves["v(data)"], starts, vdd, fractions=(0.5,))
    first = serbench.find_sequence(main[:, 0], serbench.word_bits(WORDS))

    # latency from the register launch of word 1 (every bit changes) to its bit 0 on data
    launch = clk_ser[1]
    changes = [wave.crossings(time, waves[f"v(ser{bit})"], vdd / 2) for bit in range(8)]
    settled = max(bit_changes[(bit_changes > launch) & (bit_changes < launch + UI * 4)].max()
                  for bit_changes in changes)
    latency = starts[first + 8] - settled
    print(f"{corner}: word 0 leaves at UI {first} ({starts[first] * 1e9:.3f} ns), ser settles "
          f"{(settled - launch) * 1e12:.0f} ps after clk_ser, ser to data latency {latency * 1e9:.3f} ns")
    assert 0 < latency < 3 * serbench.WORD


def supply_powers(waves):
    """Clock, serializer and line-stage powers over eight clk_word periods of PRBS7 on the lines."""
    time = waves["time"]
    vdd = waves["vdd"]
    starts = streams(waves)["starts"]
    data, _ = serbench.ui_levels(time, waves["v(data)"], starts, vdd, fractions=(0.5,))
    first = serbench.find_sequence(data[:, 0], serbench.word_bits(prbs_words()))
    start, stop = starts[first], starts[first] + 128 * UI
    return {name: serbench.mean_power(time, waves[f"i({source})"], vdd, start, stop)
            for name, source in (("clocks", "vdd_clk"), ("serializer", "vdd_ser"), ("line", "vdd_line"))}


@pytest.mark.parametrize("run", corners(LINE_POWER_MISSES), indirect=True)
def test_serializer_and_line_power(run):
    corner, waves = run
    power = supply_powers(waves)
    print(f"{corner}: clocks {power['clocks'] * 1e3:.3f} mW, serializer {power['serializer'] * 1e3:.3f} mW, "
          f"line decode and line multiplexers {power['line'] * 1e3:.3f} mW")
    assert 0 < power["serializer"] < 0.5e-3
    assert 0 < power["line"] < 1.0e-3


@pytest.mark.parametrize("run", corners(CLOCK_MISSES), indirect=True)
def test_clock_power(run):
    corner, waves = run
    clocks = supply_powers(waves)["clocks"]
    print(f"{corner}: clocks {clocks * 1e3:.3f} mW")
    assert 0 < clocks < 1.5e-3
