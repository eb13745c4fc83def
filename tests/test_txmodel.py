import numpy as np
import pytest
from scipy.special import ndtri

from sst_tx import channel, eye, prbs, spice, txmodel
from sst_tx.txmodel import UI, Levels, ModelError

RUNS = spice.BUILD / "txmodel"
WIDE = np.linspace(0, 500e9, 5001)


def model_of(transfer, levels=None, aggressors=(), swing=0.0, rise=1e-12, dcd=0.0, frequency=WIDE):
    time, step = txmodel.ramp_step(rise, length=2e-9)
    chan = txmodel.Channel(frequency, transfer, tuple(aggressors))
    parameters = txmodel.Parameters(chan, time, step, levels or {0: Levels(0.5, 0.5)}, swing, dcd)
    return txmodel.Model(parameters)


def single_pole(tau, frequency=WIDE):
    return 1 / (1 + 2j * np.pi * frequency * tau)


# single-pole channel: g(t) = 1 - exp(-t / tau), and sampled at the end of the UI the
# post-cursors add to exp(-T / tau), so the worst-case eye of +-A is 2 A (1 - 2 exp(-T / tau))

def test_single_pole_step():
    tau = UI / 2
    model = model_of(single_pole(tau))
    for at in (tau / 2, tau, 3 * tau):
        assert np.interp(at, model.time, model.victim_step) == pytest.approx(1 - np.exp(-at / tau), abs=2e-3)
    assert np.interp(-UI / 2, model.time, model.victim_step) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_single_pole_worst_case_eye(amplitude):
    tau = UI / 2
    model = model_of(single_pole(tau), {0: Levels(amplitude, amplitude)})
    worst = txmodel.worst_case_eye(model.responses(0), crosstalk=False)
    assert worst.height == pytest.approx(2 * amplitude * (1 - 2 * np.exp(-2)), rel=3e-3)
    assert worst.phase == pytest.approx(UI, abs=3e-12)


def test_matched_post_cursor_removes_the_tail():
    # c1 = -c0 exp(-T / tau) cancels a single pole: no ISI, eye 2 c0 (1 - exp(-T / tau))
    tau = UI / 2
    c0 = 0.4
    c1 = -c0 * np.exp(-2)
    levels = {0: Levels(c0 - c1, c0 + c1)}
    worst = txmodel.worst_case_eye(model_of(single_pole(tau), levels).responses(0), crosstalk=False)
    assert worst.height == pytest.approx(2 * c0 * (1 - np.exp(-2)), rel=3e-3)

    # the same tap with its sign swapped boosts the tail instead
    swapped = {0: Levels(c0 + c1, c0 - c1)}
    wrong = txmodel.worst_case_eye(model_of(single_pole(tau), swapped).responses(0), crosstalk=False)
    assert wrong.height < 0.7 * worst.height


def test_levels_to_taps():
    c0, c1 = Levels(0.6, 0.3).taps()
    assert (c0, c1) == pytest.approx((0.45, -0.15))
    # a broken driver can leave a non-transition bit below zero; its eye is then closed
    c0, c1 = Levels(0.05, -0.02).taps()
    assert (c0, c1) == pytest.approx((0.015, -0.035))
    assert Levels(0.6, 0.3).deemphasis_db() == pytest.approx(-6.02, abs=0.01)


def test_flat_channel_eye_is_one_ui():
    worst = txmodel.worst_case_eye(model_of(np.ones_like(WIDE), rise=10e-12).responses(0))
    assert worst.height == pytest.approx(1.0, abs=1e-6)
    assert worst.width == pytest.approx(1.0, abs=2e-3)


def test_duty_cycle_distortion_narrows_the_eye():
    # even UIs 10 ps long and odd ones 10 ps short move each boundary by 5 ps
    dcd = 20e-12
    worst = txmodel.worst_case_eye(model_of(np.ones_like(WIDE), rise=10e-12, dcd=dcd).responses(0))
    assert worst.width == pytest.approx(1 - dcd / 2 / UI, abs=3e-3)


# statistical eye

def test_noise_alone():
    model = model_of(np.ones_like(WIDE), rise=10e-12)
    stat = txmodel.statistical_eye(model.responses(0), jitter=0)
    assert stat.height == pytest.approx(2 * (0.5 + 1e-3 * ndtri(1e-12)), abs=0.5e-3)
    assert stat.height == pytest.approx(txmodel.gaussian_eye_height(0.5, 1e-3), abs=0.5e-3)


def test_random_jitter_alone():
    # a crisp eye closes at each boundary for half of the bits, so its 1e-12 width is
    # one UI less 2 Q(2e-12) sigma
    model = model_of(np.ones_like(WIDE), rise=10e-12)
    stat = txmodel.statistical_eye(model.responses(0), noise=0)
    assert stat.width == pytest.approx(1 + 2 * 1.5e-12 * ndtri(2e-12) / UI, abs=4e-3)
    double = txmodel.statistical_eye(model.responses(0), noise=0, jitter=3e-12)
    assert 1 - double.width == pytest.approx(2 * (1 - stat.width), rel=0.1)


def test_one_cursor_and_noise():
    # a +-c cursor: the ones' lower tail is half a Gaussian below main - c
    cursors = np.array([[0.3, 0.05]])
    voltages, pdf = txmodel.signal_distribution(cursors, 1e-3, bin_size=0.05e-3)
    low = txmodel.contour(voltages, pdf, 1e-12)[0]
    assert low == pytest.approx(0.25 + 1e-3 * ndtri(2e-12), abs=0.1e-3)
    assert pdf.sum() == pytest.approx(1.0)


def parity_responses(even, odd):
    """Crisp one-UI pulses of the given heights for even and odd bits, no ISI."""
    time = np.arange(-UI, 8 * UI, 1e-12)
    shape = np.clip(np.minimum(time, UI - time) / 10e-12 + 0.5, 0.0, 1.0)
    return txmodel.Responses(time, even * shape, odd * shape, ())


@pytest.mark.parametrize("even, odd", [(0.2, 0.3), (0.3, 0.2)])
def test_statistical_eye_takes_the_worse_parity(even, odd):
    stat = txmodel.statistical_eye(parity_responses(even, odd), jitter=0)
    assert stat.height == pytest.approx(txmodel.gaussian_eye_height(min(even, odd), 1e-3), abs=0.5e-3)
    assert stat.even_height == pytest.approx(txmodel.gaussian_eye_height(even, 1e-3), abs=0.5e-3)
    assert stat.odd_height == pytest.approx(txmodel.gaussian_eye_height(odd, 1e-3), abs=0.5e-3)
    # the average of the two parities would read the eye where the weaker one errs at 2e-12
    averaged = 2 * (min(even, odd) + 1e-3 * ndtri(2e-12))
    assert stat.height < averaged - 0.1e-3


def test_statistical_eye_within_worst_case_and_quiet_eye():
    model = model_of(single_pole(UI / 2), rise=60e-12)
    responses = model.responses(0)
    worst = txmodel.worst_case_eye(responses)
    stat = txmodel.statistical_eye(responses)
    quiet = txmodel.statistical_eye(responses, noise=0, jitter=0)
    assert worst.height - 0.02 < stat.height < quiet.height
    assert stat.width < quiet.width


# crosstalk

def test_flat_crosstalk_closure():
    # an aggressor through a flat -20 dB path with swing S closes the eye by 0.1 S at mid-bit
    swing = 0.8
    model = model_of(np.ones_like(WIDE), aggressors=[0.1 * np.ones_like(WIDE)], swing=swing, rise=10e-12)
    responses = model.responses(0)
    closure = txmodel.crosstalk_closure(responses, 0.0, UI / 2)
    assert closure == pytest.approx(0.1 * swing, rel=1e-3)
    worst = txmodel.worst_case_eye(responses, 0.0)
    assert worst.height == pytest.approx(1.0 - 0.1 * swing, abs=1e-3)


def derivative_path(gain):
    # far-end crosstalk grows with frequency: a scaled derivative with a little delay
    return gain * 2j * np.pi * WIDE * 50e-12 * np.exp(-2j * np.pi * WIDE * 20e-12) / (1 + 2j * np.pi * WIDE * 10e-12)


def test_worst_phase_puts_aggressor_edges_on_the_sample():
    # the single-pole eye peaks near the end of the UI (385 ps here) and the derivative path
    # peaks 40 ps after the aggressor's edge, so the worst phase is near 345 / 400 UI
    model = model_of(single_pole(UI / 2), aggressors=[derivative_path(0.2)], swing=1.0, rise=40e-12)
    phases = np.arange(20) / 20
    worst, heights = txmodel.worst_phase(model, 0, phases)
    assert worst == pytest.approx(0.85)
    assert heights[worst] < heights[0.0] - 0.05
    # the same in reverse order
    again, _ = txmodel.worst_phase(model, 0, phases[::-1])
    assert again == worst


def test_two_aggressors_add():
    one = model_of(np.ones_like(WIDE), aggressors=[derivative_path(0.2)], swing=1.0, rise=40e-12)
    two = model_of(np.ones_like(WIDE), aggressors=[derivative_path(0.2)] * 2, swing=1.0, rise=40e-12)
    single = txmodel.crosstalk_closure(one.responses(0), 0.45, UI / 2)
    double = txmodel.crosstalk_closure(two.responses(0), 0.45, UI / 2)
    assert single > 0.01
    assert double == pytest.approx(2 * single, rel=1e-6)


# choices

@pytest.mark.parametrize("order", [1, -1])
def test_best_setting_either_order(order):
    scores = dict(list({0: 0.31, 4: 0.36, 8: 0.33}.items())[::order])
    assert txmodel.best_setting(scores) == 4
    assert txmodel.best_setting({3: 0.2, 1: 0.2}) == 1
    with pytest.raises(ModelError):
        txmodel.best_setting({})


def test_training_picks_the_matched_tap():
    # on a single pole the tap nearest -exp(-T / tau) of the main cursor wins
    tau = UI / 3
    levels = {}
    for setting, ratio in enumerate([0.0, 0.03, 0.05, 0.1, 0.2]):
        c0, c1 = 0.4, -0.4 * ratio
        levels[setting] = Levels(c0 - c1, c0 + c1)
    model = model_of(single_pole(tau), levels, rise=30e-12)
    choice = txmodel.train(model, aggressor_phases=[0.0])
    assert choice.setting == 2
    assert choice.by_setting[2] > choice.by_setting[0]


# bit sequences

def test_waveform_of_prbs_matches_worst_case():
    # PRBS7 holds runs of up to seven, so on a single pole its eye is the worst case
    model = model_of(single_pole(UI / 2), rise=30e-12)
    responses = model.responses(0)
    sent = prbs.prbs(7, 300)
    time, value = txmodel.waveform(responses, sent)
    worst = txmodel.worst_case_eye(responses, crosstalk=False)
    compared = np.arange(40, 280)
    opened = worst.phases[worst.heights > 0]
    centres = compared * UI + (opened.min() + opened.max()) / 2
    measured = eye.measure(time, value, UI, centres, sent[compared])
    assert measured.height == pytest.approx(worst.height, rel=2e-3)


def test_waveform_levels_and_sign():
    levels = {0: Levels(0.6, 0.3)}
    model = model_of(np.ones_like(WIDE), levels, rise=10e-12)
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 0, 0])
    time, value = txmodel.waveform(model.responses(0), bits)
    middle = lambda n: np.interp((n + 0.5) * UI, time, value)  # noqa: E731
    assert middle(3) == pytest.approx(0.6, abs=1e-3)
    assert middle(5) == pytest.approx(0.3, abs=1e-3)
    assert middle(7) == pytest.approx(-0.6, abs=1e-3)
    assert middle(8) == pytest.approx(-0.3, abs=1e-3)


# a setting's own pad step

def own_step_of(levels, rise=10e-12, late=0.0):
    """Differential pad step of a setting with its post-cursor edge late by late: from -Vs to
    the transition level Vt for one UI, then to Vs."""
    time, step = txmodel.ramp_step(rise, length=3e-9)
    c0, c1 = levels.taps()
    post = np.interp(time - UI - late, time, step, left=0.0, right=1.0)
    return time, 2 * (c0 * step + c1 * post) - levels.steady


def test_own_step_built_from_the_taps_gives_the_tap_responses():
    levels = Levels(0.6, 0.3)
    time, step = txmodel.ramp_step(10e-12, length=3e-9)
    chan = txmodel.Channel(WIDE, single_pole(UI / 2), ())
    taps = txmodel.Model(txmodel.Parameters(chan, time, step, {3: levels}, 0.0))
    own = txmodel.Model(txmodel.Parameters(chan, time, step, {3: levels}, 0.0,
                                           setting_steps={3: own_step_of(levels)}))
    # the own step's time is from its zero crossing out of -Vs, a third of the way up the
    # setting-0 edge for these levels, so it runs rise / 6 ahead of the tap model's
    ahead = 10e-12 / 6
    for own_values, tap_values in ((own.responses(3).even, taps.responses(3).even),
                                   (own.responses(3).odd, taps.responses(3).odd)):
        assert np.allclose(own_values, np.interp(own.time - ahead, taps.time, tap_values), atol=1e-5)
        assert not np.allclose(own_values, tap_values, atol=1e-3)


def test_own_step_is_scaled_by_its_own_swing():
    # The taps take an isolated bit's level (0.4 V) but the own step runs between settled
    # levels of 0.3 V, so the own-step responses stay those of 0.3 V whatever the taps say.
    settled = Levels(0.6, 0.3)
    time, step = txmodel.ramp_step(10e-12, length=3e-9)
    chan = txmodel.Channel(WIDE, single_pole(UI / 2), ())
    own = own_step_of(settled)
    reference = txmodel.Model(txmodel.Parameters(chan, time, step, {3: settled}, 0.0, setting_steps={3: own}))
    isolated = txmodel.Model(txmodel.Parameters(chan, time, step, {3: Levels(0.6, 0.4)}, 0.0,
                                                setting_steps={3: own}))
    assert isolated.setting_scales[3] == pytest.approx(0.3, rel=1e-9)
    assert np.allclose(isolated.responses(3).even, reference.responses(3).even, atol=1e-12)
    # a step of twice the swing doubles the responses
    double = txmodel.Model(txmodel.Parameters(chan, time, step, {3: settled}, 0.0,
                                              setting_steps={3: (own[0], 2 * own[1])}))
    assert np.allclose(double.responses(3).even, 2 * reference.responses(3).even, atol=1e-9)
    # the taps of the same setting without its own step follow the isolated level
    taps = txmodel.Model(txmodel.Parameters(chan, time, step, {3: Levels(0.6, 0.4)}, 0.0))
    assert taps.responses(3).even.max() != pytest.approx(reference.responses(3).even.max(), rel=1e-3)


def test_own_step_with_a_late_post_cursor():
    # on a flat channel a transition bit then holds Vt for 100 ps into the next UI, so a one
    # after a one reads Vt early in its UI and the sign of the tap shows
    levels = Levels(0.6, 0.3)
    time, step = txmodel.ramp_step(10e-12, length=3e-9)
    flat = txmodel.Channel(WIDE, np.ones_like(WIDE), ())
    model = txmodel.Model(txmodel.Parameters(flat, time, step, {1: levels}, 0.0,
                                             setting_steps={1: own_step_of(levels, late=100e-12)}))
    bits = np.array([0, 0, 0, 1, 1, 1, 1, 0, 0])
    wave_time, value = txmodel.waveform(model.responses(1), bits)
    at = lambda n, fraction: np.interp((n + fraction) * UI, wave_time, value)  # noqa: E731
    assert at(3, 0.5) == pytest.approx(0.6, abs=1e-3)
    assert at(4, 0.1) == pytest.approx(0.6, abs=1e-3)
    assert at(4, 0.5) == pytest.approx(0.3, abs=1e-3)
    assert at(7, 0.1) == pytest.approx(-0.6, abs=1e-3)
    assert at(8, 0.1) == pytest.approx(-0.6, abs=1e-3)
    assert at(8, 0.5) == pytest.approx(-0.3, abs=1e-3)


def test_own_step_narrows_the_eye_it_delays():
    # a single pole with the post-cursor 60 ps late: the late tap still pushes the next bit's
    # crossing, so the worst-case eye is narrower than with the tap model, in either order
    levels = Levels(0.55, 0.4)
    time, step = txmodel.ramp_step(30e-12, length=3e-9)
    chan = txmodel.Channel(WIDE, single_pole(UI / 3), ())
    models = [txmodel.Model(txmodel.Parameters(chan, time, step, {2: levels}, 0.0, setting_steps=steps))
              for steps in ({}, {2: own_step_of(levels, rise=30e-12, late=60e-12)})]
    taps, late = (txmodel.worst_case_eye(model.responses(2), crosstalk=False) for model in models)
    assert late.width < taps.width - 0.02
    again = txmodel.worst_case_eye(models[1].responses(2), crosstalk=False)
    assert again.width == late.width


def test_own_step_leaves_the_crosstalk_on_the_setting_0_step():
    levels = Levels(0.6, 0.3)
    time, step = txmodel.ramp_step(40e-12, length=3e-9)
    chan = txmodel.Channel(WIDE, np.ones_like(WIDE), (derivative_path(0.2),))
    taps = txmodel.Model(txmodel.Parameters(chan, time, step, {4: levels}, 1.0))
    own = txmodel.Model(txmodel.Parameters(chan, time, step, {4: levels}, 1.0,
                                           setting_steps={4: own_step_of(levels, rise=40e-12, late=50e-12)}))
    assert np.array_equal(own.responses(4).crosstalk[0], taps.responses(4).crosstalk[0])
    assert not np.allclose(own.responses(4).even, taps.responses(4).even, atol=1e-3)


def test_assess_gives_the_figures_of_train():
    tau = UI / 3
    levels = {setting: Levels(0.4 + 0.4 * ratio, 0.4 - 0.4 * ratio)
              for setting, ratio in enumerate([0.0, 0.03, 0.05, 0.1, 0.2])}
    model = model_of(single_pole(tau), levels, rise=30e-12)
    choice = txmodel.train(model, aggressor_phases=[0.0])
    again = txmodel.assess(model, choice.setting, [0.0], choice.by_setting)
    assert again.statistical.height == choice.statistical.height
    assert again.by_setting == choice.by_setting
    other = txmodel.assess(model, 4, [0.0])
    assert other.setting == 4 and other.statistical.height < choice.statistical.height


def test_garbled_own_step_fails():
    levels = Levels(0.6, 0.3)
    time, step = txmodel.ramp_step(10e-12)
    good = txmodel.Channel(WIDE, np.ones_like(WIDE), ())
    own_time, own_value = own_step_of(levels)
    with pytest.raises(ModelError, match="no pad levels"):
        txmodel.Parameters(good, time, step, {0: levels}, 0.0, setting_steps={5: (own_time, own_value)})
    with pytest.raises(ModelError, match="falls"):
        txmodel.Parameters(good, time, step, {5: levels}, 0.0, setting_steps={5: (own_time, -own_value)})
    with pytest.raises(ModelError, match="settled"):
        txmodel.Parameters(good, time, step, {5: levels}, 0.0,
                           setting_steps={5: (own_time, own_value + 0.1 * np.sin(own_time / 30e-12))})
    with pytest.raises(ModelError, match="non-transition level"):
        txmodel.Parameters(good, time, step, {5: Levels(0.05, -0.02)}, 0.0,
                           setting_steps={5: (own_time, own_value)})
    with pytest.raises(ModelError, match="pair"):
        txmodel.Parameters(good, time, step, {5: levels}, 0.0, setting_steps={5: (own_time,)})
    with pytest.raises(ModelError):
        txmodel.Parameters(good, time, step, {5: levels}, 0.0,
                           setting_steps={5: (own_time, np.full_like(own_value, np.nan))})


# missing and garbled input

def test_garbled_inputs_fail():
    time, step = txmodel.ramp_step(10e-12)
    good = txmodel.Channel(WIDE, np.ones_like(WIDE), ())
    with pytest.raises(ModelError):
        txmodel.Channel(WIDE[1:], np.ones(WIDE.size - 1), ())
    with pytest.raises(ModelError):
        txmodel.Channel(WIDE, np.full(WIDE.size, np.nan), ())
    with pytest.raises(ModelError):
        txmodel.Channel(WIDE, np.ones(10), ())
    with pytest.raises(ModelError):
        txmodel.Parameters(good, time, step, {}, 0.0)
    with pytest.raises(ModelError):
        txmodel.Parameters(good, time, step, {0: Levels(-0.5, 0.1)}, 0.0)
    with pytest.raises(ModelError):
        txmodel.Parameters(good, time, step, {0: Levels(0.5, float("nan"))}, 0.0)
    with pytest.raises(ModelError):
        txmodel.Parameters(good, time, step, {0: Levels(0.5, 0.5)}, float("nan"))
    with pytest.raises(ModelError):
        txmodel.unit_step(time, np.zeros_like(time))
    with pytest.raises(ModelError):
        txmodel.unit_step(time, step + 0.1 * np.sin(time / 30e-12))
    model = model_of(np.ones_like(WIDE))
    with pytest.raises(ModelError):
        model.responses(5)
    with pytest.raises(ModelError):
        txmodel.waveform(model.responses(0), [0, 2, 1])
    with pytest.raises(ModelError):
        txmodel.statistical_eye(model.responses(0), target=0.7)


def test_response_longer_than_record_fails():
    model = model_of(single_pole(20 * UI))
    with pytest.raises(ModelError, match="died out"):
        model.responses(0)


# the project's channel: a 1010 aggressor at -26 dB gives 36 mV at the victim

@pytest.fixture(scope="module")
def project_channel():
    driven = channel.VICTIM_NEAR + channel.AGGRESSOR_NEAR[1] + channel.AGGRESSOR_NEAR[2]
    frequency, s = channel.run_ac(RUNS / "ac", driven, 1025, 51.2e9, corner="tt")
    return frequency, s


@pytest.mark.parametrize("aggressor", [1, 2])
def test_1010_aggressor_gives_36_mv(project_channel, aggressor):
    # complementary 0/1.2 V sides behind 50 ohm with 70 ps 20-80% edges: the source sees a
    # matched port, so the far end is the open-circuit source through SDD21 / 2
    frequency, s = project_channel
    fext = channel.mixed_mode(s, channel.VICTIM_FAR, channel.AGGRESSOR_NEAR[aggressor]) / 2
    time, step = txmodel.ramp_step(70e-12 / 0.6)
    chan = txmodel.Channel(frequency, np.zeros(frequency.size), (fext,))
    parameters = txmodel.Parameters(chan, time, step, {0: Levels(0.5, 0.5)}, 2.4)
    responses = txmodel.Model(parameters).responses(0)
    pattern = np.tile([1, 0], 40)
    wave_time, value = txmodel.waveform(responses, np.zeros(pattern.size, dtype=int), [pattern])
    late = (wave_time > 20 * UI) & (wave_time < 70 * UI)
    peak = np.max(np.abs(value[late]))
    assert peak == pytest.approx(0.036, rel=0.05)


def test_project_channel_model(project_channel):
    frequency, s = project_channel
    chan = txmodel.channel_from_s(frequency, s, channel.VICTIM_NEAR, channel.VICTIM_FAR,
                                  (channel.AGGRESSOR_NEAR[1], channel.AGGRESSOR_NEAR[2]))
    # the pad-to-far-end loss at 1.25 GHz is the channel's -6 dB less its input mismatch
    at = channel.at(frequency, chan.victim, 1.25e9)
    assert 20 * np.log10(abs(at)) == pytest.approx(-6.0, abs=1.0)
    assert abs(chan.victim[0]) == pytest.approx(1.0, abs=0.02)


def test_broken_driver_gives_a_closed_eye_not_a_crash():
    # a segment driving against the others leaves a tiny transition level and a non-transition
    # level of the wrong sign: the model must still print an eye, and a closed one
    levels = {0: Levels(0.05, -0.02), 1: Levels(0.05, 0.01)}
    model = model_of(single_pole(UI / 2), levels, rise=30e-12)
    choice = txmodel.train(model, aggressor_phases=[0.0])
    assert choice.setting == 1
    assert choice.statistical.height < 0.05
    quiet = txmodel.worst_case_eye(model.responses(0), crosstalk=False)
    assert quiet.height < 0 and quiet.width == 0
