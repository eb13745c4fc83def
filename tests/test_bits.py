import numpy as np
import pytest

from sst_tx import bits, prbs
from tests.cases.signals import nrz

UI = 400e-12


def delayed(sent, latency, length, seed=3):
    """received[j] = sent[j - latency], with random bits ahead of the first."""
    received = np.random.default_rng(seed).integers(0, 2, length).astype(np.uint8)
    received[latency:] = sent[:length - latency]
    return received


def test_sample_bits_of_known_stream_and_its_inverse():
    sent = prbs.prbs(7, 64)
    time, value = nrz(sent)
    centres = (np.arange(64) + 0.5) * UI
    assert np.array_equal(bits.sample_bits(time, value, centres), sent)
    assert np.array_equal(bits.sample_bits(time, -value, centres), 1 - sent)


def test_crossing_phase_known_offset():
    time, value = nrz(prbs.prbs(7, 127), offset=0.3 * UI)
    assert bits.crossing_phase(time, value, UI, 0.0, 0, time[-1]) == pytest.approx(0.3, abs=2e-3)
    assert bits.crossing_phase(time, value, UI, 0.1 * UI, 0, time[-1]) == pytest.approx(0.2, abs=2e-3)


def test_crossing_phase_across_the_ui_boundary():
    # crossings at 1.02 UI ahead of even bits and 0.92 UI ahead of odd ones
    sent = prbs.prbs(7, 127)
    time, value = nrz(sent, offset=0.97 * UI, jitter=0.05 * UI)
    changes = np.nonzero(np.diff(sent))[0] + 1
    even = np.count_nonzero(changes % 2 == 0)
    expected = 0.97 + 0.05 * (even - (changes.size - even)) / changes.size
    assert bits.crossing_phase(time, value, UI, 0.0, 0, time[-1]) == pytest.approx(expected % 1, abs=1e-3)


def test_crossing_phase_needs_crossings():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(bits.BitError):
        bits.crossing_phase(time, np.ones_like(time), UI, 0, 0, 10e-9)


def test_align_finds_latency_at_either_end_of_the_window():
    sent = prbs.prbs(7, 300)
    received = delayed(sent, 13, 300)
    low = bits.align(sent, received, range(13, 41), first=40)
    high = bits.align(sent, received, range(0, 14), first=40)
    for result in (low, high):
        assert (result.latency, result.errors, result.inverted) == (13, 0, False)
    assert low.bits == 260
    assert high.bits == 260


def test_align_counts_one_flipped_bit_and_ignores_the_settling_bits():
    sent = prbs.prbs(7, 300)
    received = delayed(sent, 13, 300)
    received[100] ^= 1
    received[20] ^= 1
    result = bits.align(sent, received, range(0, 41), first=40)
    assert (result.latency, result.errors) == (13, 1)
    assert result.errors_by_latency[13] == 1


def test_inverted_stream_counts_every_bit():
    sent = prbs.prbs(7, 300)
    received = 1 - delayed(sent, 21, 300)
    result = bits.align(sent, received, range(0, 41), first=40)
    assert result.latency == 21
    assert result.inverted
    assert result.errors == result.bits == 260


def test_too_few_bits_fails():
    sent = prbs.prbs(7, 300)
    received = delayed(sent, 13, 166)
    with pytest.raises(bits.BitError, match="fewer than 127"):
        bits.align(sent, received, range(0, 41), first=40)
    assert bits.align(sent, delayed(sent, 13, 167), range(0, 41), first=40).bits == 127


def test_uncorrelated_stream_fails():
    sent = prbs.prbs(7, 300)
    noise = np.random.default_rng(5).integers(0, 2, 300)
    with pytest.raises(bits.BitError, match="no latency"):
        bits.align(sent, noise, range(0, 41), first=40)


def test_window_wider_than_the_period_is_ambiguous():
    sent = prbs.prbs(7, 600)
    received = delayed(sent, 13, 600)
    with pytest.raises(bits.BitError, match="ambiguous"):
        bits.align(sent, received, range(0, 141), first=150)


@pytest.mark.parametrize("received", [
    np.full(300, 2),
    np.array([0, 1] * 149 + [0, np.nan]),
    np.zeros((2, 150)),
    np.array([]),
])
def test_garbled_bits_fail(received):
    with pytest.raises(bits.BitError):
        bits.align(prbs.prbs(7, 300), received, range(0, 41), first=40)


def test_bad_window_fails():
    sent = prbs.prbs(7, 300)
    with pytest.raises(bits.BitError):
        bits.align(sent, sent, [], first=40)
    with pytest.raises(bits.BitError):
        bits.align(sent, sent, range(-2, 5), first=40)


def test_garbled_waveform_fails():
    time, value = nrz(prbs.prbs(7, 32))
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(bits.BitError):
        bits.sample_bits(time, broken, [1e-9])
    with pytest.raises(bits.BitError):
        bits.sample_bits(time, value[:-1], [1e-9])
    with pytest.raises(bits.BitError):
        bits.sample_bits(time, value, [time[-1] + 1e-12])


def test_waveform_to_errors():
    sent = prbs.prbs(7, 300)
    time, value = nrz(sent, offset=17.3 * UI, transition=150e-12)
    phase = bits.crossing_phase(time, value, UI, 0.0, 20 * UI, 280 * UI)
    assert phase == pytest.approx(0.3, abs=2e-3)
    received = bits.sample_bits(time, value, (np.arange(300) + (phase + 0.5) % 1) * UI)
    result = bits.align(sent, received, range(0, 41), first=40)
    assert (result.latency, result.errors, result.bits) == (17, 0, 260)
