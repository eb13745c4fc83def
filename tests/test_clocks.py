import numpy as np
import pytest

from sst_tx import serbench, spice, wave
from sst_tx.serbench import PERIOD, MeasurementError

# por_n released 0.41 bench-clock periods after a ckin_p edge, asserted, then released at 0.70
RELEASES = [1.25e-9, 9.485e-9]
ASSERT = 7.4e-9
STOP = 15.3e-9
DIVIDED = {"ck2": 2, "clk_ser": 4, "clk_word": 8}


def square(period, duty, count, edge=20e-12, start=0.0):
    time = [start]
    value = [0.0]
    for index in range(count):
        rise = start + index * period
        fall = rise + duty * period
        time += [rise, rise + edge, fall, fall + edge]
        value += [0.0, 1.0, 1.0, 0.0]
    return np.array(time), np.array(value)


# Known answers of the measurements

def test_first_after_is_strict_and_fails_past_the_end():
    times = [1.0, 2.0, 3.0]
    assert serbench.first_after(times, 1.0) == 2.0
    assert serbench.first_after(times, 0.5) == 1.0
    with pytest.raises(MeasurementError):
        serbench.first_after(times, 3.0)


def test_duty_cycle_of_known_clocks():
    for duty in (0.3, 0.5, 0.62):
        time, value = square(PERIOD, duty, 6)
        rise = wave.crossings(time, value, 0.5, +1)
        fall = wave.crossings(time, value, 0.5, -1)
        assert serbench.duty_cycle(rise, fall) == pytest.approx(duty, abs=1e-4)


def test_duty_cycle_rejects_missing_edges():
    with pytest.raises(MeasurementError):
        serbench.duty_cycle([0.0, 1.0], [])
    with pytest.raises(MeasurementError):
        serbench.duty_cycle([0.0], [0.5])


def test_restart_phases_of_a_known_chain():
    ck = np.arange(20) * PERIOD
    ck2 = 5 * PERIOD + 150e-12 + np.arange(4) * 2 * PERIOD
    ck4 = 5 * PERIOD + 300e-12 + np.arange(2) * 4 * PERIOD
    reference, phases = serbench.restart_phases(ck, 2.4 * PERIOD, {"ck2": ck2, "ck4": ck4})
    assert reference == pytest.approx(3 * PERIOD)
    assert phases["ck2"] == pytest.approx(2 + 150e-12 / PERIOD)
    assert phases["ck4"] == pytest.approx(2 + 300e-12 / PERIOD)


def test_restart_phases_fail_without_a_later_edge():
    ck = np.arange(5) * PERIOD
    with pytest.raises(MeasurementError):
        serbench.restart_phases(ck, 1.5 * PERIOD, {"ck2": [0.5 * PERIOD]})


def test_bench_releases_sit_away_from_the_acting_edge():
    # the ck edge trails ckin_p by about 0.1 ns, so these leads keep 0.2 ns or more
    for release in RELEASES:
        lead = serbench.first_clock_rise_after(release) - release
        assert 0.2e-9 < lead < 0.7 * PERIOD
    phases = [(release - serbench.first_clock_rise_after(release)) / PERIOD % 1 for release in RELEASES]
    assert abs(phases[0] - phases[1]) > 0.2


# Transistor runs

@pytest.fixture(scope="module", params=["tt", "slow", "fast"])
def run(request):
    corner = request.param
    folder = spice.BUILD / "clocks" / f"restart_{corner}"
    waves = serbench.simulate(corner, folder, [RELEASES[0], ASSERT, RELEASES[1]], STOP)
    return corner, waves


def rises(waves, name):
    return wave.crossings(waves["time"], waves[f"v({name})"], waves["vdd"] / 2, +1)


def test_divider_phases_repeat_after_each_release(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    por = wave.crossings(time, waves["v(por_n)"], vdd / 2, +1)
    assert len(por) == 2
    ck = rises(waves, "ck")
    found = []
    for release in por:
        reference, phases = serbench.restart_phases(ck, release, {name: rises(waves, name) for name in DIVIDED})
        found.append(phases)
        text = ", ".join(f"{name} {phase:.4f}" for name, phase in phases.items())
        print(f"{corner}: release at {release * 1e9:.3f} ns, acting ck edge {reference * 1e9:.3f} ns "
              f"({(reference - release) * 1e12:.0f} ps later), first rises in ck periods: {text}")
        assert reference - release > 0.15e-9

        # After the power-up release the first edges come 1 to 4 ps late, because
        # the dividers' inner stack nodes start from their DC levels. Periods are
        # held to 10 ps and the phases of the two releases to 5 ps for that reason.
        for name in ["ck2", "clk_ser"]:
            edges = rises(waves, name)
            first = serbench.first_after(edges, reference)
            later = edges[(edges > first) & (edges < first + 1.5 * DIVIDED[name] * PERIOD)]
            assert later.size == 1
            assert later[0] - first == pytest.approx(DIVIDED[name] * PERIOD, abs=10e-12)

    for name in DIVIDED:
        assert int(found[0][name]) == int(found[1][name])
        assert abs(found[0][name] - found[1][name]) * PERIOD < 5e-12
        assert 2 <= found[0][name] < 3


def test_reset_asserts_at_once_and_holds_the_dividers(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    por_fall = wave.crossings(time, waves["v(por_n)"], vdd / 2, -1)
    assert len(por_fall) == 1
    rst_fall = wave.crossings(time, waves["v(rst_n)"], vdd / 2, -1)
    delay = serbench.first_after(rst_fall, por_fall[0]) - por_fall[0]
    print(f"{corner}: rst_n falls {delay * 1e12:.0f} ps after por_n")
    assert delay < 0.4e-9

    # all divided clocks low over the last nanosecond of the reset
    window = (time > RELEASES[1] - 1.1e-9) & (time < RELEASES[1] - 0.1e-9)
    for name in ["rst_n", *DIVIDED]:
        assert np.max(waves[f"v({name})"][window]) < 0.1 * vdd, name


def test_clock_edges_and_duty_cycle(run):
    corner, waves = run
    time = waves["time"]
    vdd = waves["vdd"]
    ck = waves["v(ck)"]
    rise = wave.crossings(time, ck, vdd / 2, +1)
    fall = wave.crossings(time, ck, vdd / 2, -1)
    ckb_fall = wave.crossings(time, waves["v(ckb)"], vdd / 2, -1)
    steady = (rise > 2e-9) & (rise < STOP - PERIOD)
    duty = serbench.duty_cycle(rise[steady], fall)
    edges = [wave.edge_time(time, ck, 0, vdd, start) for start in rise[steady][:6] - 100e-12]
    edges += [wave.edge_time(time, ck, 0, vdd, start) for start in fall[fall > 2e-9][:6] - 100e-12]
    skew = [serbench.first_after(ckb_fall, edge - 50e-12) - edge for edge in rise[steady]]
    print(f"{corner}: ck duty {duty:.4f}, 20-80% edges {min(edges) * 1e12:.1f} to {max(edges) * 1e12:.1f} ps, "
          f"ckb fall after ck rise {min(skew) * 1e12:.1f} to {max(skew) * 1e12:.1f} ps")
    assert abs(duty - 0.5) < 0.02
    assert max(edges) < 70e-12
    assert max(np.abs(skew)) < 10e-12
