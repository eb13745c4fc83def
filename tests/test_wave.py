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


def test_crossings_of_a_triangle_in_order():
    time = np.arange(9) * 1e-12
    value = np.array([0, 2, 4, 2, 0, 2, 4, 2, 0]) - 1.0
    assert wave.crossings(time, value, 2.0) == pytest.approx([1.5e-12, 2.5e-12, 5.5e-12, 6.5e-12], abs=1e-24)
    assert wave.crossings(time, value, 2.0, +1) == pytest.approx([1.5e-12, 5.5e-12], abs=1e-24)
    assert wave.crossings(time, value, 2.0, -1) == pytest.approx([2.5e-12, 6.5e-12], abs=1e-24)


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_touch_of_the_level_is_no_crossing(sign):
    time = np.arange(7) * 1e-12
    # reaching the level for one sample, then for two, and turning back each time
    value = sign * np.array([1.0, 0.5, 0.0, 0.5, 0.0, 0.0, 1.0])
    for direction in (0, +1, -1):
        assert wave.crossings(time, value, 0.0, direction).size == 0
        assert wave.crossings(time, value + 0.3, 0.3, direction).size == 0


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_crossing_through_one_sample_on_the_level(sign):
    time = np.arange(5) * 1e-12
    value = sign * np.array([-2.0, -1.0, 0.0, 3.0, 4.0])
    assert wave.crossings(time, value, 0.0) == pytest.approx([2e-12], abs=1e-24)
    assert wave.crossings(time, value, 0.0, sign).size == 1
    assert wave.crossings(time, value, 0.0, -sign).size == 0


def test_a_crossing_on_a_flat_stretch_is_its_middle_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0]) * 1e-12
    rising = np.array([-1.0, -0.5, 0.0, 0.0, 0.0, 0.5, 1.0])
    assert wave.crossings(time, rising, 0.0, +1) == pytest.approx([3e-12], abs=1e-24)
    assert wave.crossings(time, -rising, 0.0, -1) == pytest.approx([3e-12], abs=1e-24)
    # the same stretch run backwards in time crosses at the same middle
    mirrored = time[-1] - time[::-1]
    assert wave.crossings(mirrored, rising[::-1], 0.0, -1) == pytest.approx([4e-12], abs=1e-24)
    assert wave.crossings(mirrored, -rising[::-1], 0.0, +1) == pytest.approx([4e-12], abs=1e-24)
    # a record that starts on the level never left the other side, so it holds no crossing
    assert wave.crossings(time[2:], rising[2:], 0.0).size == 0


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_vertical_edge_crosses_at_its_time(sign):
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 3.0]) * 1e-12
    value = sign * np.array([-1.0, -1.0, 1.0, 1.0, 1.0, -1.0])
    assert wave.crossings(time, value, 0.0) == pytest.approx([1e-12, 3e-12], abs=1e-24)
    assert wave.crossings(time, value, 0.0, sign) == pytest.approx([1e-12], abs=1e-24)
    assert wave.crossings(time, value, 0.0, -sign) == pytest.approx([3e-12], abs=1e-24)


def test_crossings_refuse_bad_records():
    time, value = ramp()
    bad_value, bad_time = value.copy(), time.copy()
    bad_value[300] = np.nan
    bad_time[300] = np.nan
    with pytest.raises(wave.WaveformError, match="not finite"):
        wave.crossings(time, bad_value, 0.5)
    with pytest.raises(wave.WaveformError, match="not finite"):
        wave.crossings(bad_time, value, 0.5)
    with pytest.raises(wave.WaveformError, match="not finite"):
        wave.crossings(time, value, float("nan"))
    with pytest.raises(wave.WaveformError, match="time runs backwards"):
        wave.crossings(time[::-1], value, 0.5)
    swapped = time.copy()
    swapped[[500, 501]] = swapped[[501, 500]]
    with pytest.raises(wave.WaveformError, match="time runs backwards"):
        wave.crossings(swapped, value, 0.5)
    with pytest.raises(wave.WaveformError, match="equal arrays"):
        wave.crossings(time[:-1], value, 0.5)
    with pytest.raises(wave.WaveformError, match="equal arrays"):
        wave.crossings(time[:1], value[:1], 0.5)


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
