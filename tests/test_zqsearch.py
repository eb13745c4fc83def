import pytest

from sst_tx import zqsearch

VDD = 1_200_000


WEAK_RATIO = 1.2
STRONG_RATIO = 0.85


def bridge_pins(pull_up, pull_down, shunt, vdd=VDD):
    """zq_pu and zq_pd in the shunt step: both copies against their 600 ohm references, the shunt copy between."""
    # nodal equations of the two pins, solved by Cramer's rule
    a11, a12, b1 = 1 / pull_up + 1 / 600 + 1 / shunt, -1 / shunt, vdd / pull_up
    a21, a22, b2 = -1 / shunt, 1 / shunt + 1 / 600 + 1 / pull_down, vdd / 600
    determinant = a11 * a22 - a12 * a21
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


def bridge_pin(pull_up, pull_down, shunt, vdd=VDD):
    return bridge_pins(pull_up, pull_down, shunt, vdd)[0]


def test_bridge_of_equal_legs():
    # 200 ohm legs against 600 ohm look like 3/4 and 1/4 vdd behind 150 ohm, and a 200 ohm shunt
    # between them leaves 3/4 - 3/8 / 2.33 vdd on zq_pu, symmetric about vdd/2
    pu, pd = bridge_pins(200, 200, 200)
    assert pu == pytest.approx(VDD * (0.75 - 0.375 / (1.5 + 1)), rel=1e-12)
    assert pd == pytest.approx(VDD - pu, rel=1e-12)


def write_table(path, pu_balance, pd_balance, lsb=0.02, ratio=1.0, comment="# test table, tt, written by the test\n",
                window=3, pd_pin=None):
    """A replica table whose legs reach 200 ohm (a quarter of vdd across them) at the balance codes.

    The shunt copy is ratio times 200 ohm, and the bound taps sit where the bridge puts zq_pu
    at WEAK_RATIO and STRONG_RATIO with both legs at 200 ohm. pd_pin, where given, replaces
    zq_pd of every shunt row.
    """
    def leg(balance, code):
        return 200.0 * (1 + lsb) ** (balance - code)

    lines = [comment, f"{VDD} {VDD * 3 // 4} {VDD // 4}\n"]
    for code in range(64):
        pull_up, pull_down = leg(pu_balance, code), leg(pd_balance, code)
        lines.append(f"{code} {round(VDD * 600 / (600 + pull_up))} {round(VDD * pull_down / (600 + pull_down))}\n")
    weak, strong = (round(bridge_pin(200, 200, 200 * ratio)) for ratio in (WEAK_RATIO, STRONG_RATIO))
    lines.append(f"shunt {weak} {strong}\n")
    centers = [min(max(round(balance), window), 63 - window) for balance in (pu_balance, pd_balance)]
    for pu in range(centers[0] - window, centers[0] + window + 1):
        for pd in range(centers[1] - window, centers[1] + window + 1):
            pin, low = bridge_pins(leg(pu_balance, pu), leg(pd_balance, pd), 200 * ratio)
            lines.append(f"shunt {pu} {pd} {round(pin)} {round(low) if pd_pin is None else pd_pin}\n")
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("pu_balance, pd_balance", [(20.3, 41.6), (41.6, 20.3)])
@pytest.mark.parametrize("offset_mv", [0.0, 8.0, -8.0])
def test_codes_near_balance(tmp_path, pu_balance, pd_balance, offset_mv):
    table = write_table(tmp_path / "table.txt", pu_balance, pd_balance)
    codes = zqsearch.find_codes(table, tmp_path / "run", offset_mv)
    assert codes["fail"] == 0
    assert codes["offset_mv"] == offset_mv
    assert abs(codes["balance_pu"] - pu_balance) < 0.02
    assert abs(codes["balance_pd"] - pd_balance) < 0.02
    assert abs(codes["pu"] - pu_balance) <= 1
    assert abs(codes["pd"] - pd_balance) <= 1
    assert codes["track"] == "nominal"


# The bridge moves zq_pu by about 7 mV for a tenth of the ratio, and a code either way moves it
# by about 1 mV, so the ratios below sit clear of both bounds.
@pytest.mark.parametrize("ratio, track", [(1.0, "nominal"), (1.45, "weak"), (0.65, "strong"),
                                          (1.1, "nominal"), (0.95, "nominal")])
@pytest.mark.parametrize("offset_mv", [0.0, 3.0, -3.0])
def test_track_of_a_known_shunt_leg(tmp_path, ratio, track, offset_mv):
    table = write_table(tmp_path / "table.txt", 30.3, 25.6, ratio=ratio)
    codes = zqsearch.find_codes(table, tmp_path / "run", offset_mv)
    assert codes["fail"] == 0
    assert codes["track"] == track


def test_pin_within_the_offset_of_a_bound_stays_nominal(tmp_path):
    # Just above the weak bound, one polarity sees the pin below it once 8 mV of offset is added.
    table = write_table(tmp_path / "table.txt", 30.0, 30.0, ratio=WEAK_RATIO + 0.02)
    assert zqsearch.find_codes(table, tmp_path / "clean")["track"] == "weak"
    assert zqsearch.find_codes(table, tmp_path / "offset", 8.0)["track"] == "nominal"
    assert zqsearch.find_codes(table, tmp_path / "offset_low", -8.0)["track"] == "nominal"


def test_pin_within_the_offset_of_both_bounds_stays_nominal(tmp_path):
    # At 30/30 the pin sits 13.3 mV below the weak bound and 11.5 mV above the strong one, so 15 mV
    # of offset splits the polarities at both. The pull-up step sees the same offset, and the step
    # takes the nominal track.
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    weak, strong, pins, _ = zqsearch.read_table(table)[5]
    for index, offset_mv in enumerate((15.0, -15.0)):
        codes = zqsearch.find_codes(table, tmp_path / f"run{index}", offset_mv)
        pin = pins[(codes["pu"], codes["pd"])]
        assert abs(pin - weak) < 15000 and abs(pin - strong) < 15000
        assert (codes["fail"], codes["track"]) == (0, "nominal")


def test_a_stuck_comparator_against_the_offset_fails(tmp_path):
    # Stuck high, the comparator splits the polarities at both bounds as a positive offset would,
    # while the pull-up step saw a negative one.
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    assert zqsearch.find_codes(table, tmp_path / "run", -10.0, shunt_fault="stuck")["fail"] == 1


def test_swapped_bounds_are_refused(tmp_path):
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    text = table.read_text().splitlines(keepends=True)
    weak, strong = text[66].split()[1:]
    text[66] = f"shunt {strong} {weak}\n"
    table.write_text("".join(text))
    with pytest.raises(zqsearch.TableError):
        zqsearch.find_codes(table, tmp_path / "run")


@pytest.mark.parametrize("fault", ["swapped", "stuck"])
def test_a_broken_shunt_step_fails(tmp_path, fault):
    # the replica model swaps the bound taps or holds the comparator high through the step
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    codes = zqsearch.find_codes(table, tmp_path / "run", shunt_fault=fault)
    assert codes["fail"] == 1


@pytest.mark.parametrize("pu_balance, pd_balance, ratio", [(30.0, 30.0, 1.0), (30.3, 25.6, 1.45), (41.6, 20.3, 0.65)])
@pytest.mark.parametrize("offset_mv", [0.0, 8.0, -12.0])
def test_an_open_shunt_copy_fails(tmp_path, pu_balance, pd_balance, ratio, offset_mv):
    # zq_pu at the pull-up balance reads as the weak track, so only zq_pd at the pull-down
    # balance, never above tap_lo in both polarities, can fail the step
    table = write_table(tmp_path / "table.txt", pu_balance, pd_balance, ratio=ratio)
    assert zqsearch.find_codes(table, tmp_path / "good", offset_mv)["fail"] == 0
    codes = zqsearch.find_codes(table, tmp_path / "open", offset_mv, shunt_fault="open")
    assert (codes["fail"], codes["pu"], codes["pd"]) == (1, 32, 32)
    assert abs(codes["rep_pu"] - pu_balance) <= 1 and abs(codes["rep_pd"] - pd_balance) <= 1


# The tap_lo of write_table is 300000 uV. zq_pd must read above it in both polarities, so a pin
# 12 mV above passes at 8 mV of offset and fails at 16, and a pin 1 mV below always fails. The
# bridge's own zq_pd, 0.15 vdd above the tap, passes at 16 mV.
@pytest.mark.parametrize("pd_pin, offset_mv, fail", [(None, 16.0, 0), (None, -16.0, 0),
                                                     (312000, 0.0, 0), (312000, 8.0, 0), (312000, -8.0, 0),
                                                     (312000, 16.0, 1), (312000, -16.0, 1),
                                                     (299000, 0.0, 1), (299000, 8.0, 1), (299000, -8.0, 1),
                                                     (301000, 0.0, 0), (301000, 2.0, 1)])
def test_shunt_step_needs_zq_pd_above_tap_lo(tmp_path, pd_pin, offset_mv, fail):
    # 16 mV is four LSB at the pull-up and pull-down balances here, which both searches still cancel
    table = write_table(tmp_path / "table.txt", 30.5, 30.5, pd_pin=pd_pin)
    codes = zqsearch.find_codes(table, tmp_path / "run", offset_mv)
    assert codes["fail"] == fail
    if not fail:
        assert codes["track"] == "nominal"


def test_codes_outside_the_shunt_window_raise(tmp_path):
    # the window is centred two codes off the balance and one code wide, so the codes found miss it
    table = write_table(tmp_path / "table.txt", 30.0, 30.0, window=0)
    text = table.read_text().replace("shunt 30 30 ", "shunt 33 33 ")
    table.write_text(text)
    with pytest.raises(zqsearch.SearchError):
        zqsearch.find_codes(table, tmp_path / "run")


def test_offset_of_either_sign_cancels(tmp_path):
    # 12 mV is nearly three LSB here, so a search on one polarity alone would miss by two
    table = write_table(tmp_path / "table.txt", 30.5, 30.5)
    found = [zqsearch.find_codes(table, tmp_path / f"run{index}", offset)
             for index, offset in enumerate((12.0, -12.0))]
    for codes in found:
        assert abs(codes["pu"] - 30.5) <= 1 and abs(codes["pd"] - 30.5) <= 1


@pytest.mark.parametrize("pu_balance, pd_balance", [(70.0, 30.0), (30.0, -8.0)])
def test_balance_outside_range_fails(tmp_path, pu_balance, pd_balance):
    table = write_table(tmp_path / "table.txt", pu_balance, pd_balance)
    assert zqsearch.find_codes(table, tmp_path / "run")["fail"] == 1


def test_missing_table(tmp_path):
    with pytest.raises(zqsearch.TableError):
        zqsearch.find_codes(tmp_path / "none.txt", tmp_path / "run")


@pytest.mark.parametrize("damage", ["drop_code", "word", "levels", "order", "swap_taps", "no_shunt",
                                    "shunt_word", "shunt_twice", "shunt_first", "shunt_no_pd", "shunt_pd_high"])
def test_garbled_table(tmp_path, damage):
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    lines = table.read_text().splitlines(keepends=True)
    if damage == "drop_code":
        del lines[40]
    elif damage == "word":
        lines[20] = "18 887000 mV\n"
    elif damage == "levels":
        lines[1] = f"{VDD} {VDD * 3 // 4}\n"
    elif damage == "order":
        lines[10], lines[11] = lines[11], lines[10]
    elif damage == "no_shunt":
        lines = lines[:66]
    elif damage == "shunt_word":
        lines[70] = "shunt 28 28 0.7 V\n"
    elif damage == "shunt_twice":
        lines.append(lines[70])
    elif damage == "shunt_first":
        lines.insert(2, lines.pop(70))
    elif damage == "shunt_no_pd":
        lines[70] = " ".join(lines[70].split()[:4]) + "\n"
    elif damage == "shunt_pd_high":
        lines[70] = " ".join(lines[70].split()[:4] + [str(VDD + 1)]) + "\n"
    else:
        lines[1] = f"{VDD} {VDD // 4} {VDD * 3 // 4}\n"
    table.write_text("".join(lines))
    with pytest.raises(zqsearch.TableError):
        zqsearch.find_codes(table, tmp_path / "run")


def test_unfinished_run_raises(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module zqsearch_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(zqsearch, "SOURCES", [silent])
    table = write_table(tmp_path / "table.txt", 30.0, 30.0)
    with pytest.raises(zqsearch.SearchError):
        zqsearch.find_codes(table, tmp_path / "run")


def test_calibration_returns_the_track_the_step_found(tmp_path, monkeypatch):
    from sst_tx import calibration, replica

    table = write_table(tmp_path / "table.txt", 30.3, 25.6, ratio=1.45)
    monkeypatch.setattr(replica, "table", lambda corner, folder, temp=None: table)
    found = calibration.codes("tt", tmp_path / "run")
    assert (found["track"], found["fail"]) == ("weak", 0)

    # a search without a track, or a failed one, must not pass
    monkeypatch.setattr(zqsearch, "find_codes", lambda *args, **kwargs: {"pu": 26, "pd": 21, "fail": 0})
    with pytest.raises(calibration.CalibrationError):
        calibration.codes("tt", tmp_path / "run")
    monkeypatch.setattr(zqsearch, "find_codes", lambda *args, **kwargs: {"pu": 0, "pd": 21, "fail": 1,
                                                                      "track": "nominal"})
    with pytest.raises(calibration.CalibrationError):
        calibration.codes("tt", tmp_path / "run")
