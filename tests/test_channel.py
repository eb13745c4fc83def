import importlib.util
import re

import numpy as np
import pytest

from sst_tx import channel, spice

RUNS = spice.BUILD / "channel"
NYQUIST = 1.25e9
UI = 400e-12
EDGE = 70e-12 / 0.6


@pytest.fixture(scope="module")
def fit():
    spec = importlib.util.spec_from_file_location("channel_fit", channel.ROOT / "channel" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def fitted(fit):
    return fit.solve()


@pytest.fixture(scope="module")
def sweep():
    # 50 MHz steps to 51.2 GHz: 1.25 GHz is on the grid and the pulse record is 20 ns
    driven = channel.VICTIM_NEAR + channel.AGGRESSOR_NEAR[1] + channel.AGGRESSOR_NEAR[2]
    return channel.run_ac(RUNS / "sweep", driven, 1025, 51.2e9, corner="tt")


def victim_loss(folder, **params):
    frequency, s = channel.run_ac(RUNS / folder, channel.VICTIM_NEAR, 101, 5e9, corner="tt", **params)
    sdd21 = channel.mixed_mode(s, channel.VICTIM_FAR, channel.VICTIM_NEAR)
    return channel.db(channel.at(frequency, sdd21, NYQUIST))


def test_port_order_is_fixed():
    text = channel.NETLIST.read_text()
    line = re.search(r"^\.subckt channel (.*?) params:", text, re.MULTILINE)
    assert line is not None
    assert tuple(line.group(1).split()) == channel.PORTS


def test_netlist_matches_its_fit(fit, fitted):
    assert fit.netlist(fitted) == channel.NETLIST.read_text()


def test_fit_model_is_the_netlist(fit, fitted, sweep):
    # the fit's own S-parameters must be those ngspice finds for channel.spice, to 5 GHz
    frequency, s = sweep
    band = frequency <= 5e9
    model = fit.s_parameters(fitted, frequency[band])
    for pair in (channel.VICTIM_NEAR, channel.AGGRESSOR_NEAR[1], channel.AGGRESSOR_NEAR[2]):
        simulated = channel.mixed_mode(s, channel.VICTIM_FAR, pair)[band]
        assert np.max(np.abs(channel.mixed_mode(model, channel.VICTIM_FAR, pair) - simulated)) < 1e-4


def test_loss_at_nyquist(sweep):
    frequency, s = sweep
    sdd21 = channel.mixed_mode(s, channel.VICTIM_FAR, channel.VICTIM_NEAR)
    assert channel.db(channel.at(frequency, sdd21, NYQUIST)) == pytest.approx(-6.0, abs=0.2)


def test_loss_splits_evenly():
    # each mechanism alone must leave 45 to 55% of the total loss in dB
    total = victim_loss("loss_both")
    skin_only = victim_loss("loss_skin", dielectric=0)
    dielectric_only = victim_loss("loss_dielectric", skin=0)
    skin_share, dielectric_share = channel.loss_split(total, skin_only, dielectric_only)
    assert 0.45 <= skin_share <= 0.55
    assert 0.45 <= dielectric_share <= 0.55


@pytest.mark.parametrize("aggressor", [1, 2])
def test_far_end_crosstalk(sweep, aggressor):
    frequency, s = sweep
    fext = channel.mixed_mode(s, channel.VICTIM_FAR, channel.AGGRESSOR_NEAR[aggressor])
    assert channel.db(channel.at(frequency, fext, NYQUIST)) == pytest.approx(-26.0, abs=0.5)


def test_pulse_matches_fft_of_s21(sweep):
    # one UI pulse of 1 V open-circuit differential through 50 ohm a side; error within 1% of the peak
    start = 1e-9
    frequency, s = sweep
    sdd21 = channel.mixed_mode(s, channel.VICTIM_FAR, channel.VICTIM_NEAR)
    fft_time, fft_pulse = channel.pulse_response(frequency, sdd21, UI, EDGE, start, 1.0, points=8192)
    sources = {"vn_p": channel.pulse_source(0.5, start, UI, EDGE),
               "vn_n": channel.pulse_source(-0.5, start, UI, EDGE)}
    time, pulse = channel.run_transient(RUNS / "pulse", sources, 20e-9, corner="tt")
    assert pulse.max() > 0.3
    assert channel.compare(time, pulse, fft_time, fft_pulse) < 0.01


@pytest.mark.parametrize("aggressor", [1, 2])
def test_1010_aggressor(fit, fitted, aggressor):
    # complementary 0/1.2 V sides, 70 ps 20-80% edges, through 50 ohm; steady-state peak 36 mV +-5%
    near_p, near_n = channel.AGGRESSOR_NEAR[aggressor]
    timing = f"1n {EDGE:.6g} {EDGE:.6g} {UI - EDGE:.6g} {2 * UI:.6g}"
    sources = {near_p: f"pulse(0 1.2 {timing})", near_n: f"pulse(1.2 0 {timing})"}
    time, victim = channel.run_transient(RUNS / f"xtalk_1010_{aggressor}", sources, 16e-9, corner="tt")
    peak = channel.steady_peak(time, victim, 2 * UI)
    assert peak == pytest.approx(0.036, rel=0.05)
    # the fit sums harmonics for the same figure
    assert fit.xtalk_1010(fitted, aggressor) == pytest.approx(peak, rel=0.01)
