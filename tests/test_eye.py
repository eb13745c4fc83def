from pathlib import Path

import numpy as np
import pytest

from sst_tx import eye, prbs
from tests.cases.signals import nrz

ROOT = Path(__file__).resolve().parent.parent
UI = 400e-12
BITS = prbs.prbs(11, 2047)
CENTRES = (np.arange(8, 2040) + 0.5) * UI
CLASSES = BITS[8:2040]


def test_ideal_nrz():
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12)
    result = eye.measure(time, value, UI, CENTRES, CLASSES)
    assert result.height == pytest.approx(0.4, abs=1e-6)
    # linear edges crossing exactly on the boundaries leave the eye open across the UI
    assert result.width == pytest.approx(1.0, abs=1e-3)
    assert result.is_open


def test_jitter_narrows_the_eye():
    # boundaries moved by +-20 ps close 40 ps of the 400 ps UI
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12, jitter=20e-12)
    result = eye.measure(time, value, UI, CENTRES, CLASSES)
    assert result.height == pytest.approx(0.4, abs=1e-6)
    assert result.width == pytest.approx(0.9, abs=2e-3)
    assert result.start == pytest.approx(0.05, abs=2e-3)
    assert result.stop == pytest.approx(0.95, abs=2e-3)


def test_sinusoidal_interference():
    # 20 mV of sinusoid takes 40 mV off the height, and with 100 ps edges of 0.2 V
    # amplitude it takes 0.02 * 100 / (0.2 * 400) = 0.025 UI off the width
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12, jitter=20e-12)
    value = value + 0.02 * np.sin(2 * np.pi * 0.1234567 * time / UI)
    result = eye.measure(time, value, UI, CENTRES, CLASSES)
    assert result.height == pytest.approx(0.36, abs=1e-3)
    assert result.width == pytest.approx(0.875, abs=3e-3)


def test_slower_edges_close_more_width_under_interference():
    time, value = nrz(BITS, amplitude=0.2, transition=200e-12)
    value = value + 0.02 * np.sin(2 * np.pi * 0.1234567 * time / UI)
    result = eye.measure(time, value, UI, CENTRES, CLASSES)
    assert result.width == pytest.approx(1 - 0.02 * 200 / (0.2 * 400), abs=3e-3)


def closures(upper_dip, lower_bump, upper_half, lower_half):
    """Ideal NRZ with one 1 lowered and one 0 raised over one half of their UIs."""
    time, value = nrz(BITS, amplitude=0.2, transition=40e-12)
    one = 8 + int(np.nonzero(CLASSES == 1)[0][50])
    zero = 8 + int(np.nonzero(CLASSES == 0)[0][70])
    for index, change, half in ((one, -upper_dip, upper_half), (zero, lower_bump, lower_half)):
        start = (index + 0.5 * half) * UI
        value[(time >= start) & (time < start + 0.5 * UI)] += change
    return eye.measure(time, value, UI, CENTRES, CLASSES)


def test_unequal_closures_in_both_orders():
    first = closures(0.05, 0.12, upper_half=0, lower_half=1)
    second = closures(0.12, 0.05, upper_half=0, lower_half=1)
    assert first.height == pytest.approx(0.35, abs=1e-6)
    assert first.phase < 0.5
    assert second.height == pytest.approx(0.35, abs=1e-6)
    assert second.phase > 0.5


def test_closures_on_the_same_half_add():
    for dip, bump in ((0.05, 0.12), (0.12, 0.05)):
        result = closures(dip, bump, upper_half=0, lower_half=0)
        assert result.upper[10:40].min() == pytest.approx(0.2 - dip, abs=1e-6)
        assert result.lower[10:40].max() == pytest.approx(-0.2 + bump, abs=1e-6)
        assert result.opening[10:40].min() == pytest.approx(0.4 - dip - bump, abs=1e-6)


def test_closed_eye():
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12)
    value = value + 0.25 * np.sin(2 * np.pi * 0.1234567 * time / UI)
    result = eye.measure(time, value, UI, CENTRES, CLASSES)
    assert result.height == pytest.approx(-0.1, abs=2e-3)
    assert result.width == 0
    assert not result.is_open


def test_inverted_classes_close_the_eye():
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12)
    result = eye.measure(time, value, UI, CENTRES, 1 - CLASSES)
    assert result.height == pytest.approx(-0.4, abs=1e-6)
    assert result.width == 0


def test_window_off_the_eye_fails():
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12)
    with pytest.raises(eye.EyeError, match="edge"):
        eye.measure(time, value, UI, CENTRES + 0.5 * UI, CLASSES)


def test_garbled_or_missing_input_fails():
    time, value = nrz(BITS, amplitude=0.2, transition=100e-12)
    broken = value.copy()
    broken[1000] = np.nan
    cases = [
        (time, broken, CENTRES, CLASSES),
        (time, value[:-1], CENTRES, CLASSES),
        (time, value, CENTRES, CLASSES[:-1]),
        (time, value, CENTRES, np.full(CLASSES.size, 2)),
        (time, value, CENTRES, np.ones(CLASSES.size)),
        (time, value, CENTRES + 100e-9, CLASSES),
        (time[:1], value[:1], CENTRES, CLASSES),
    ]
    for case in cases:
        with pytest.raises(eye.EyeError):
            eye.measure(case[0], case[1], UI, case[2], case[3])
    with pytest.raises(eye.EyeError):
        eye.measure(time, value, 0.0, CENTRES, CLASSES)


def test_plot_is_small():
    time, value = nrz(BITS[:300], amplitude=0.2, transition=100e-12, jitter=10e-12)
    centres = (np.arange(8, 290) + 0.5) * UI
    result = eye.measure(time, value, UI, centres, BITS[8:290])
    folder = ROOT / "build" / "tests" / "eye"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "eye.png"
    eye.plot(path, time, value, UI, centres, result, "synthetic NRZ, 282 bits")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
