import math

import pytest

from sst_tx import deemph
from sst_tx.deemph import DRIVE, SHUNT, SPLIT_DOWN, SPLIT_UP, WEIGHT

# codes that the zcal bench found at each corner and temperature, and the track each must pick
FOUND_CODES = {
    ("tt", -40): (22, 15, "nominal"), ("tt", 105): (30, 34, "nominal"),
    ("slow", -40): (42, 27, "weak"), ("slow", 105): (52, 52, "nominal"),
    ("fast", -40): (8, 8, "strong"), ("fast", 105): (13, 23, "strong"),
}
NOMINAL = (deemph.PU_CODE, deemph.PD_CODE)
STRONG = (8, 8)
WEAK = (42, 27)


def test_setting_0_drives_every_segment_on_every_track():
    for codes in (NOMINAL, STRONG, WEAK):
        assert deemph.modes(0, *codes) == {s: DRIVE for s in deemph.SEGMENTS}
    assert deemph.nominal_db(0) == 0
    assert deemph.dc_current(deemph.modes(0, *NOMINAL)) == 1


def test_setting_16():
    row = deemph.modes(16, *NOMINAL)
    assert row == {"s15": DRIVE, "s8": SHUNT, "s4": SHUNT, "s2a": SPLIT_UP, "s2b": SPLIT_DOWN, "s1": DRIVE}
    assert deemph.nominal_db(16) == pytest.approx(-6.0206, abs=1e-4)
    assert deemph.weight(row) == 16
    assert deemph.split_fraction(row) == 0.125
    assert deemph.dc_current(row) == pytest.approx(1.0)
    assert deemph.weight(deemph.modes(16, *STRONG)) == 15
    assert deemph.modes(16, *WEAK) == dict(row, s1=SHUNT)


@pytest.mark.parametrize("point", sorted(FOUND_CODES))
def test_track_of_the_found_codes(point):
    pu, pd, expected = FOUND_CODES[point]
    assert deemph.track(pu, pd) == expected


def test_track_bounds():
    assert deemph.track(17, 0) == "strong"
    assert deemph.track(17, 63) == "strong"
    assert deemph.track(18, 7) == "weak"
    assert deemph.track(18, 8) == "nominal"
    assert deemph.track(63, 52) == "weak"
    assert deemph.track(63, 53) == "nominal"
    # a pull-down code above the pull-up code is never weak
    assert deemph.track(20, 40) == "nominal"


@pytest.mark.parametrize("codes", [(-1, 20), (64, 20), (25, 64), (25.0, 20), (True, 20), (25, None)])
def test_refuses_codes_out_of_range(codes):
    with pytest.raises(ValueError):
        deemph.track(*codes)
    with pytest.raises(ValueError):
        deemph.enables(3, *codes)


def test_weights_of_each_track():
    blocks = deemph.load()
    weights = {track: [deemph.weight(row) for row in rows] for track, rows in blocks.items()}
    assert weights["nominal"] == list(range(17))
    assert weights["strong"] == [0, 1, 2, 3, 4] + list(range(4, 16))
    assert weights["weak"] == [0, 1, 2, 3, 4, 5] + list(range(7, 18))


def test_every_row_follows_the_rule_and_splits_only_s2():
    for track, rows in deemph.load().items():
        for setting, row in enumerate(rows):
            assert row == deemph.rule_choice(deemph.weight(row)), (track, setting)
            split = {s for s, m in row.items() if m in (SPLIT_UP, SPLIT_DOWN)}
            assert split in (set(), {"s2a", "s2b"}), (track, setting)
            up = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_UP)
            down = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_DOWN)
            assert up == down


def test_rule_with_the_new_switching_charge_picks_the_same_rows():
    for neutral in deemph.WEIGHTS:
        assert deemph.rule_choice(neutral, 0.23) == deemph.rule_choice(neutral)


def test_rule_known_rows():
    assert deemph.rule_choice(8) == {"s15": DRIVE, "s8": DRIVE, "s4": SHUNT, "s2a": SPLIT_UP,
                                     "s2b": SPLIT_DOWN, "s1": DRIVE}
    assert deemph.rule_choice(10) == {"s15": DRIVE, "s8": SHUNT, "s4": DRIVE, "s2a": SHUNT,
                                      "s2b": DRIVE, "s1": DRIVE}
    with pytest.raises(ValueError):
        deemph.rule_choice(18)


def test_nominal_steps_cover_0_to_6_db():
    steps = [deemph.nominal_db(k) - deemph.nominal_db(k + 1) for k in range(16)]
    assert max(steps) < 0.54
    assert deemph.nominal_db(16) < -6
    for k in deemph.SETTINGS:
        assert deemph.nominal_db(k) == pytest.approx(20 * math.log10(1 - k / 32))


@pytest.mark.parametrize("setting", [-1, 17, 2.0, "3", None, True])
def test_refuses_settings_it_cannot_build(setting):
    with pytest.raises(ValueError):
        deemph.modes(setting, *NOMINAL)
    with pytest.raises(ValueError):
        deemph.nominal_db(setting)


def table_lines():
    return [deemph.word(row) for track in deemph.TRACKS for row in deemph.load()[track]]


def write_table(path, rows):
    path.write_text("// test table\n" + "\n".join(rows) + "\n")
    return path


def test_copy_of_the_table_reads_back(tmp_path):
    path = write_table(tmp_path / "t.mem", table_lines())
    for codes in (NOMINAL, STRONG, WEAK):
        assert deemph.modes(16, *codes, path) == deemph.modes(16, *codes)


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:-1],                                   # a row missing
    lambda rows: rows + [rows[0]],                            # a row too many
    lambda rows: rows[:3] + ["001_001_001_0x1_001_001"] + rows[4:],  # not binary
    lambda rows: rows[:3] + ["001_001_001"] + rows[4:],       # short word
    lambda rows: [rows[0].replace("001", "101", 1)] + rows[1:],  # mode 5
    lambda rows: [rows[0][:-3] + "000"] + rows[1:],          # s1 off
    lambda rows: rows[:16] + ["010" + rows[16][3:]] + rows[17:],  # s15 shunting
    lambda rows: rows[:16] + [rows[16].replace("011", "010")] + rows[17:],  # split halves unequal
    lambda rows: [rows[1]] + rows[1:],                        # wrong weight for setting 0
    lambda rows: rows[:5] + [rows[4]] + rows[6:],             # nominal setting 5 at 4/32
    lambda rows: rows[:17] + [rows[1]] + rows[18:],           # strong setting 0 not 0/32
    lambda rows: rows[:40] + [rows[39]] + rows[41:],          # weak setting 6 shallower than 5
    lambda rows: rows[:39] + [rows[10]] + rows[40:],          # weak setting 5 jumps to 10/32
])
def test_garbled_table_fails(tmp_path, damage):
    path = write_table(tmp_path / "t.mem", damage(table_lines()))
    with pytest.raises(deemph.TableError):
        deemph.modes(0, *NOMINAL, path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(deemph.TableError):
        deemph.modes(0, *NOMINAL, tmp_path / "none.mem")


def test_enables_of_setting_16():
    high = sorted(pin for pin, level in deemph.enables(16, *NOMINAL).items() if level)
    assert high == ["s15_drive", "s1_drive", "s2a_drive", "s2a_up", "s2b_down", "s2b_drive",
                    "s4_drive", "s4_shunt", "s8_drive", "s8_shunt"]
    assert len(deemph.enables(16, *NOMINAL)) == 21
    weak = sorted(pin for pin, level in deemph.enables(16, *WEAK).items() if level)
    assert weak == sorted(high + ["s1_shunt"])
    strong = sorted(pin for pin, level in deemph.enables(16, *STRONG).items() if level)
    assert strong == ["s15_drive", "s1_drive", "s1_shunt", "s2a_drive", "s2a_shunt", "s2b_drive",
                      "s4_drive", "s4_shunt", "s8_drive", "s8_shunt"]


def test_enables_every_segment_drives_with_one_neutral_mode():
    for codes in (NOMINAL, STRONG, WEAK):
        for k in deemph.SETTINGS:
            levels = deemph.enables(k, *codes)
            for segment in deemph.SEGMENTS:
                assert levels[f"{segment}_drive"] == 1, (k, segment)
                neutral = sum(v for pin, v in levels.items()
                              if pin.startswith(segment + "_") and not pin.endswith("_drive"))
                assert neutral == (deemph.modes(k, *codes)[segment] != DRIVE), (k, segment)


def test_enables_refuse_a_shunting_s15(tmp_path):
    rows = table_lines()
    rows[3] = "010" + rows[3][3:]
    table = write_table(tmp_path / "table.mem", rows)
    with pytest.raises(deemph.TableError):
        deemph.enables(3, *NOMINAL, table)


def test_nominal_level_of_each_track_row():
    assert deemph.nominal_db(16, "weak") == pytest.approx(20 * math.log10(15 / 32), abs=1e-9)
    assert deemph.nominal_db(16, "weak") == pytest.approx(-6.5812, abs=1e-4)
    assert deemph.nominal_db(16, "strong") == pytest.approx(20 * math.log10(17 / 32), abs=1e-9)
    assert deemph.nominal_db(16, "nominal") == deemph.nominal_db(16)
    for track in deemph.TRACKS:
        for setting in deemph.SETTINGS:
            row = deemph.load()[track][setting]
            assert deemph.nominal_db(setting, track) == deemph.neutral_db(deemph.weight(row))
    assert deemph.nominal_db(0, "weak") == 0


def test_neutral_levels_cover_the_tracks_range():
    assert deemph.neutral_db(17) == pytest.approx(20 * math.log10(15 / 32))
    assert deemph.neutral_db(0) == 0
    for neutral in (-1, 18, 16.0, None, True):
        with pytest.raises(ValueError):
            deemph.neutral_db(neutral)
    with pytest.raises(ValueError, match="no track"):
        deemph.nominal_db(16, "sideways")


def test_enables_take_a_given_track_over_the_codes():
    codes_track = deemph.track(deemph.PU_CODE, deemph.PD_CODE)
    other = next(name for name in deemph.TRACKS if name != codes_track)
    given = deemph.enables(16, deemph.PU_CODE, deemph.PD_CODE, track=other)
    assert given == deemph.enables(16, deemph.PU_CODE, deemph.PD_CODE, track=other)
    assert given != deemph.enables(16, deemph.PU_CODE, deemph.PD_CODE)
    with pytest.raises(ValueError):
        deemph.enables(16, deemph.PU_CODE, deemph.PD_CODE, track="nokit")
