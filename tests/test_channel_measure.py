import numpy as np
import pytest

from sst_tx import channel

Z0 = channel.Z0


def series_resistor_runs(resistance, ports=("in", "out")):
    """Port voltages of a series resistor between two terminated ports, each end driven in turn."""
    frequency = np.array([0.0, 1e9, 2e9])
    drive = (Z0 + resistance) / (2 * Z0 + resistance)
    other = Z0 / (2 * Z0 + resistance)
    first, second = ports
    ones = np.ones_like(frequency)
    return {
        first: (frequency, {first: drive * ones, second: other * ones}),
        second: (frequency, {first: other * ones, second: drive * ones}),
    }


def test_series_resistor_in_closed_form():
    # 100 ohm between 50 ohm ports: S21 = 100/200, S11 = 100/200
    frequency, s = channel.s_parameters(series_resistor_runs(100.0))
    assert s[("out", "in")] == pytest.approx(np.full(3, 0.5))
    assert s[("in", "in")] == pytest.approx(np.full(3, 0.5))

    _, s = channel.s_parameters(series_resistor_runs(25.0))
    assert s[("out", "in")] == pytest.approx(np.full(3, 0.8))
    assert s[("in", "in")] == pytest.approx(np.full(3, 0.2))


def rc_runs(resistance, capacitance, frequency):
    """Series R from port a to port b, with C from b to ground; only a is driven."""
    omega = 2 * np.pi * frequency
    load = 1 / (1 / Z0 + 1j * omega * capacitance)
    current = 1 / (Z0 + resistance + load)
    return {"a": (frequency, {"a": 1 - Z0 * current, "b": current * load})}


def test_rc_low_pass_in_closed_form():
    resistance, capacitance = 50.0, 1e-12
    frequency = np.array([0.0, 1e9, 5e9])
    _, s = channel.s_parameters(rc_runs(resistance, capacitance, frequency))
    omega = 2 * np.pi * frequency
    expected = 2 * Z0 / (2 * Z0 + resistance + 1j * omega * capacitance * Z0 * (Z0 + resistance))
    assert s[("b", "a")] == pytest.approx(expected, rel=1e-12)
    # DC: 2 * 50 / 150
    assert abs(s[("b", "a")][0]) == pytest.approx(2 / 3)


def pair_runs(resistance_p, resistance_n):
    """Two uncoupled series resistors, p and n, as a four-port."""
    runs = {}
    for name, resistance in (("p", resistance_p), ("n", resistance_n)):
        one = series_resistor_runs(resistance, (f"near_{name}", f"far_{name}"))
        runs.update(one)
    frequency = np.array([0.0, 1e9, 2e9])
    zero = np.zeros_like(frequency)
    for driven, (freq, voltages) in runs.items():
        for port in ("near_p", "far_p", "near_n", "far_n"):
            voltages.setdefault(port, zero)
    return runs


def test_differential_through_of_uncoupled_pair():
    _, s = channel.s_parameters(pair_runs(100.0, 100.0))
    sdd21 = channel.mixed_mode(s, ("far_p", "far_n"), ("near_p", "near_n"))
    assert sdd21 == pytest.approx(np.full(3, 0.5))


def test_unequal_legs_average_in_differential_mode():
    # SDD21 of uncoupled legs is the mean of their S21: (0.5 + 0.8) / 2
    _, s = channel.s_parameters(pair_runs(100.0, 25.0))
    sdd21 = channel.mixed_mode(s, ("far_p", "far_n"), ("near_p", "near_n"))
    assert sdd21 == pytest.approx(np.full(3, 0.65))
    _, s = channel.s_parameters(pair_runs(25.0, 100.0))
    assert channel.mixed_mode(s, ("far_p", "far_n"), ("near_p", "near_n")) == pytest.approx(np.full(3, 0.65))


def test_swapped_pair_flips_sign():
    _, s = channel.s_parameters(pair_runs(100.0, 100.0))
    swapped = channel.mixed_mode(s, ("far_n", "far_p"), ("near_p", "near_n"))
    assert swapped == pytest.approx(np.full(3, -0.5))


def test_undriven_pair_fails():
    runs = pair_runs(100.0, 100.0)
    del runs["near_n"]
    _, s = channel.s_parameters(runs)
    with pytest.raises(channel.ChannelError):
        channel.mixed_mode(s, ("far_p", "far_n"), ("near_p", "near_n"))


def test_runs_on_other_grids_fail():
    runs = series_resistor_runs(100.0)
    frequency, voltages = runs["out"]
    runs["out"] = (frequency * 2, voltages)
    with pytest.raises(channel.ChannelError):
        channel.s_parameters(runs)


def test_run_without_its_driven_port_fails():
    runs = series_resistor_runs(100.0)
    frequency, voltages = runs["out"]
    runs["other"] = (frequency, voltages)
    with pytest.raises(channel.ChannelError):
        channel.s_parameters(runs)


def test_non_finite_voltage_fails():
    runs = series_resistor_runs(100.0)
    runs["in"][1]["out"][1] = np.nan
    with pytest.raises(channel.ChannelError):
        channel.s_parameters(runs)


def test_interpolation_and_range():
    frequency = np.array([0.0, 1e9, 2e9])
    value = np.array([1.0, 0.5j, -0.5])
    assert channel.at(frequency, value, 1e9) == pytest.approx(0.5j)
    assert channel.at(frequency, value, 1.5e9) == pytest.approx(-0.25 + 0.25j)
    with pytest.raises(channel.ChannelError):
        channel.at(frequency, value, 3e9)


def test_loss_split_shares():
    first, second = channel.loss_split(-6.0, -3.3, -2.7)
    assert (first, second) == pytest.approx((0.55, 0.45))
    first, second = channel.loss_split(-6.0, -2.7, -3.3)
    assert (first, second) == pytest.approx((0.45, 0.55))


@pytest.mark.parametrize("values", [(6.0, -3.0, -3.0), (-6.0, np.nan, -3.0), (-6.0, -3.0, 0.0)])
def test_loss_split_rejects_garbled_losses(values):
    with pytest.raises(channel.ChannelError):
        channel.loss_split(*values)


# ngspice output files

def write_ac(path, ports=channel.PORTS, rows=((0.0, 0.5), (1e9, 0.25))):
    names = ["frequency"] + [f"{part}(v({port}))" for port in ports for part in ("re", "im")]
    lines = [" ".join(names)]
    for frequency, level in rows:
        lines.append(" ".join([f"{frequency:e}"] + [f"{level:e} {-level:e}" for _ in ports]))
    path.write_text("\n".join(lines) + "\n")


def test_load_ac_reads_complex_voltages(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path)
    frequency, voltages = channel.load_ac(path)
    assert frequency.tolist() == [0.0, 1e9]
    assert voltages["vf_n"] == pytest.approx([0.5 - 0.5j, 0.25 - 0.25j])


def test_load_ac_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.load_ac(tmp_path / "absent.txt")


def test_load_ac_missing_port_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path, ports=channel.PORTS[:-1])
    with pytest.raises(channel.ChannelError):
        channel.load_ac(path)


def test_load_ac_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_ac(path)
    path.write_text(path.read_text().replace("2.500000e-01", "0.25x", 1))
    with pytest.raises(ValueError):
        channel.load_ac(path)


# pulse responses

FREQUENCY = np.arange(2049) * 25e6


def trapezoid(time, amplitude, start, width, rise):
    corners = [start, start + rise, start + width, start + width + rise]
    return np.interp(time, corners, [0, amplitude, amplitude, 0], left=0, right=0)


def test_delay_moves_the_pulse_and_halves_it():
    delay = 300e-12
    s21 = np.exp(-2j * np.pi * FREQUENCY * delay)
    time, value = channel.pulse_response(FREQUENCY, s21, 400e-12, 100e-12, 1e-9, 2.0)
    expected = trapezoid(time, 1.0, 1e-9 + delay, 400e-12, 100e-12)
    assert np.max(np.abs(value - expected)) < 0.01
    # the 50% point of the rising edge lands at start + rise/2 + delay
    rising = time[np.argmax(value > 0.5)]
    assert rising == pytest.approx(1.35e-9, abs=2 * (time[1] - time[0]))


def ramp_through_rc(time, tau):
    time = np.clip(time, 0, None)
    return time - tau * (1 - np.exp(-time / tau))


def test_rc_pulse_response_in_closed_form():
    tau, start, width, rise = 100e-12, 1e-9, 400e-12, 50e-12
    s21 = 1 / (1 + 2j * np.pi * FREQUENCY * tau)
    time, value = channel.pulse_response(FREQUENCY, s21, width, rise, start, 1.0)
    slope = 0.5 / rise
    expected = slope * (ramp_through_rc(time - start, tau) - ramp_through_rc(time - start - rise, tau)
                        - ramp_through_rc(time - start - width, tau)
                        + ramp_through_rc(time - start - width - rise, tau))
    assert np.max(np.abs(value - expected)) < 2e-3 * expected.max()


def test_pulse_response_padding_keeps_the_shape():
    s21 = 1 / (1 + 2j * np.pi * FREQUENCY * 100e-12)
    time, value = channel.pulse_response(FREQUENCY, s21, 400e-12, 50e-12, 1e-9)
    fine_time, fine = channel.pulse_response(FREQUENCY, s21, 400e-12, 50e-12, 1e-9, points=16384)
    assert fine_time[1] < time[1]
    assert channel.compare(time, value, fine_time, fine) < 1e-3


def test_pulse_response_needs_a_grid_from_zero():
    with pytest.raises(channel.ChannelError):
        channel.pulse_response(FREQUENCY[1:], np.ones(FREQUENCY.size - 1), 400e-12, 50e-12)
    uneven = FREQUENCY.copy()
    uneven[5] += 1e6
    with pytest.raises(channel.ChannelError):
        channel.pulse_response(uneven, np.ones(FREQUENCY.size), 400e-12, 50e-12)
    with pytest.raises(channel.ChannelError):
        channel.pulse_response(FREQUENCY, np.full(FREQUENCY.size, np.nan), 400e-12, 50e-12)


def test_compare_takes_the_worst_point_either_way():
    time = np.linspace(0, 1e-9, 101)
    reference = np.sin(np.pi * time / 1e-9)
    bumped = reference.copy()
    bumped[30] += 0.05
    bumped[70] -= 0.10
    assert channel.compare(time, bumped, time, reference) == pytest.approx(0.10)
    bumped = reference.copy()
    bumped[30] -= 0.10
    bumped[70] += 0.05
    assert channel.compare(time, bumped, time, reference) == pytest.approx(0.10)


def test_compare_without_overlap_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(channel.ChannelError):
        channel.compare(time, time, time + 2e-9, time)


# steady-state peak

PERIOD = 800e-12


def periodic(time, positive, negative):
    phase = np.sin(2 * np.pi * time / PERIOD)
    return np.where(phase > 0, positive * phase, negative * phase)


def test_steady_peak_takes_the_larger_side_either_way():
    time = np.linspace(0, 8e-9, 8001)
    assert channel.steady_peak(time, periodic(time, 0.036, 0.030), PERIOD) == pytest.approx(0.036, rel=1e-3)
    assert channel.steady_peak(time, periodic(time, 0.030, 0.036), PERIOD) == pytest.approx(0.036, rel=1e-3)


def test_steady_peak_of_a_growing_wave_fails():
    time = np.linspace(0, 8e-9, 8001)
    growing = periodic(time, 0.036, 0.036) * (1 + time / 8e-9)
    with pytest.raises(channel.ChannelError):
        channel.steady_peak(time, growing, PERIOD)


def test_steady_peak_of_short_or_empty_record_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(channel.ChannelError):
        channel.steady_peak(time, periodic(time, 0.036, 0.036), PERIOD)
    time = np.linspace(0, 8e-9, 8001)
    with pytest.raises(channel.ChannelError):
        channel.steady_peak(time, np.zeros_like(time), PERIOD)


def test_pulse_source_corners():
    text = channel.pulse_source(0.5, 1e-9, 400e-12, 100e-12)
    assert text == "pwl(0 0 1e-09 0 1.1e-09 0.5 1.4e-09 0.5 1.5e-09 0)"


def test_unknown_port_fails():
    with pytest.raises(channel.ChannelError):
        channel.terminated({"vx_p": "dc 1"})
