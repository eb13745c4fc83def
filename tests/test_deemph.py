import math

import pytest

from sst_tx import deemph
from sst_tx.deemph import DRIVE, SHUNT, SPLIT_DOWN, SPLIT_UP, WEIGHT


def test_setting_0_drives_every_segment():
    assert deemph.modes(0) == {s: DRIVE for s in deemph.SEGMENTS}
    assert deemph.nominal_db(0) == 0
    assert deemph.neutral_fraction(0) == 0
    assert deemph.dc_current(0) == 1


def test_setting_16():
    assert deemph.modes(16) == {"s15": DRIVE, "s8": SHUNT, "s4": SPLIT_UP,
                                "s2a": SPLIT_DOWN, "s2b": SPLIT_DOWN, "s1": DRIVE}
    assert deemph.nominal_db(16) == pytest.approx(-6.0206, abs=1e-4)
    assert deemph.neutral_fraction(16) == 0.5
    assert deemph.split_fraction(16) == 0.25
    assert deemph.dc_current(16) == pytest.approx(1.25)


def test_neutral_weight_is_the_setting():
    for k in deemph.SETTINGS:
        row = deemph.modes(k)
        assert sum(WEIGHT[s] for s, m in row.items() if m != DRIVE) == k
        up = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_UP)
        down = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_DOWN)
        assert up == down
        assert deemph.nominal_db(k) == pytest.approx(20 * math.log10(1 - k / 32))


def test_table_follows_its_rule():
    for k in deemph.SETTINGS:
        assert deemph.modes(k) == deemph.rule_choice(k), k


def test_nominal_steps_cover_0_to_6_db():
    steps = [deemph.nominal_db(k) - deemph.nominal_db(k + 1) for k in range(16)]
    assert max(steps) < 0.54
    assert deemph.nominal_db(16) < -6


@pytest.mark.parametrize("setting", [-1, 17, 2.0, "3", None, True])
def test_refuses_settings_it_cannot_build(setting):
    with pytest.raises(ValueError):
        deemph.modes(setting)
    with pytest.raises(ValueError):
        deemph.nominal_db(setting)


def write_table(path, rows):
    path.write_text("// test table\n" + "\n".join(rows) + "\n")
    return path


def good_rows():
    return [deemph.word(deemph.modes(k)) for k in deemph.SETTINGS]


def test_copy_of_the_table_reads_back(tmp_path):
    path = write_table(tmp_path / "t.mem", good_rows())
    assert deemph.modes(16, path) == deemph.modes(16)


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:-1],                                   # a row missing
    lambda rows: rows + [rows[0]],                            # a row too many
    lambda rows: rows[:3] + ["001_001_001_0x1_001_001"] + rows[4:],  # not binary
    lambda rows: rows[:3] + ["001_001_001"] + rows[4:],       # short word
    lambda rows: [rows[0].replace("001", "101", 1)] + rows[1:],  # mode 5
    lambda rows: [rows[0][:-3] + "000"] + rows[1:],          # s1 off
    lambda rows: rows[:16] + ["010" + rows[16][3:]],          # s15 shunting
    lambda rows: rows[:16] + [rows[16].replace("011", "010")],  # split halves unequal
    lambda rows: [rows[1]] + rows[1:],                        # wrong weight for setting 0
])
def test_garbled_table_fails(tmp_path, damage):
    path = write_table(tmp_path / "t.mem", damage(good_rows()))
    with pytest.raises(deemph.TableError):
        deemph.modes(0, path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(deemph.TableError):
        deemph.modes(0, tmp_path / "none.mem")


def test_enables_of_setting_16():
    levels = deemph.enables(16)
    high = sorted(pin for pin, level in levels.items() if level)
    assert high == ["s15_drive", "s1_drive", "s2a_down", "s2a_drive", "s2b_down", "s2b_drive",
                    "s4_drive", "s4_up", "s8_drive", "s8_shunt"]
    assert len(levels) == 21


def test_enables_every_segment_drives_with_one_neutral_mode():
    for k in deemph.SETTINGS:
        levels = deemph.enables(k)
        for segment in deemph.SEGMENTS:
            assert levels[f"{segment}_drive"] == 1, (k, segment)
            neutral = sum(v for pin, v in levels.items()
                          if pin.startswith(segment + "_") and not pin.endswith("_drive"))
            assert neutral == (deemph.modes(k)[segment] != DRIVE), (k, segment)


def test_enables_refuse_a_shunting_s15(tmp_path):
    rows = [deemph.word(deemph.modes(k)) for k in deemph.SETTINGS]
    rows[3] = "010" + rows[3][3:]
    table = tmp_path / "table.mem"
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(deemph.TableError):
        deemph.enables(3, table)
