import numpy as np
import pytest

from sst_tx import wave


def ramp(rise=True):
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.4e-9) / 0.2e-9, 0, 1)
    return time, value if rise else 1 - value


def test_crossing_of_known_ramp():
    time, value = ramp()
    assert wave.crossings(time, value, 0.5, +1) == pytest.approx([0.5e-9], abs=1e-15)
    assert wave.crossings(time, value, 0.5, -1).size == 0


def test_falling_edge_is_not_taken_as_rising():
    time, value = ramp(rise=False)
    assert wave.crossings(time, value, 0.5, +1).size == 0
    assert wave.crossings(time, value, 0.25, -1) == pytest.approx([0.55e-9], abs=1e-15)


def test_edge_time_both_directions():
    for rise in (True, False):
        time, value = ramp(rise)
        # 20 to 80% of a 200 ps linear ramp is 120 ps
        assert wave.edge_time(time, value, 0, 1, 0) == pytest.approx(120e-12, rel=1e-3)


def test_edge_time_scales_with_swing():
    time, value = ramp()
    assert wave.edge_time(time, 2 * value, 0, 2, 0) == pytest.approx(120e-12, rel=1e-3)


def test_no_edge_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(wave.WaveformError):
        wave.edge_time(time, np.zeros_like(time), 0, 1, 0)


def test_sample_outside_record_fails():
    time, value = ramp()
    with pytest.raises(wave.WaveformError):
        wave.sample(time, value, [2e-9])


def test_load_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 0\n2e-9 0.5 0.5\n")
    data = wave.load(good)
    assert data["v(a)"].tolist() == [0, 1, 0.5]
    assert data["time"][-1] == 2e-9

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(wave.WaveformError):
        wave.load(garbled)

    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(wave.WaveformError):
        wave.load(ragged)

    with pytest.raises(wave.WaveformError):
        wave.load(tmp_path / "missing.txt")
