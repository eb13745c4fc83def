"""The shunt track check's measurements and decision, on known answers."""

import math

import pytest

from sst_tx import deemph, drivestate, trackcheck


def levels_of(db_high, db_low, transition=0.3):
    """Four differential levels whose setting-16 levels are the given dB."""
    return {"transition_high": transition, "transition_low": -transition,
            "steady_high": transition * 10 ** (db_high / 20), "steady_low": -transition * 10 ** (db_low / 20)}


def test_setting_level_of_known_levels():
    result = trackcheck.setting_db(levels_of(-6.02, -5.5))
    assert result["high"] == pytest.approx(-6.02)
    assert result["low"] == pytest.approx(-5.5)
    # half the swing on a non-transition bit is -6.02 dB, not -3 dB
    assert trackcheck.setting_db({"transition_high": 0.4, "transition_low": -0.4, "steady_high": 0.2,
                                  "steady_low": -0.2})["high"] == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("levels", [
    {"transition_high": 0.3, "transition_low": -0.3, "steady_high": 0.15},
    {"transition_high": 0.3, "transition_low": -0.3, "steady_high": -0.15, "steady_low": -0.15},
    {"transition_high": 0.3, "transition_low": 0.3, "steady_high": 0.15, "steady_low": -0.15},
    {"transition_high": float("nan"), "transition_low": -0.3, "steady_high": 0.15, "steady_low": -0.15},
])
def test_setting_level_refuses_missing_or_wrong_levels(levels):
    with pytest.raises(trackcheck.CheckError):
        trackcheck.setting_db(levels)


def test_error_is_the_worse_polarity_in_either_order():
    assert trackcheck.error_db({"high": -6.02, "low": -5.42}) == pytest.approx(0.6, abs=1e-3)
    assert trackcheck.error_db({"high": -5.42, "low": -6.02}) == pytest.approx(0.6, abs=1e-3)
    assert trackcheck.error_db({"high": -6.72, "low": -6.02}) == pytest.approx(0.7, abs=1e-3)


def db_off(error):
    """A level that sits error dB from -6.02 dB, on the deep side for a positive error."""
    return trackcheck.TARGET_DB - error


def test_needed_track_takes_nominal_inside_the_tolerance_though_strong_is_nearer():
    # tt at 105 C: nominal 0.28 dB deep, strong 0.24 dB shallow
    per_track = {"nominal": {"high": -6.30, "low": -6.30}, "strong": {"high": -5.78, "low": -5.78},
                 "weak": {"high": -6.90, "low": -6.90}}
    track, errors = trackcheck.needed_track(per_track)
    assert track == "nominal"
    assert errors["nominal"] == pytest.approx(0.279, abs=1e-3)
    assert errors["strong"] == pytest.approx(0.241, abs=1e-3)
    assert errors["weak"] == pytest.approx(0.879, abs=1e-3)
    reordered = {name: per_track[name] for name in ("weak", "strong", "nominal")}
    assert trackcheck.needed_track(reordered)[0] == "nominal"

    # shallow side as well as deep
    shallow = dict(per_track, nominal={"high": -5.72, "low": -5.72}, strong={"high": -5.90, "low": -5.90})
    assert trackcheck.needed_track(shallow)[0] == "nominal"


def test_needed_track_leaves_nominal_just_outside_the_tolerance():
    inside, outside = trackcheck.NOMINAL_TOLERANCE_DB - 0.005, trackcheck.NOMINAL_TOLERANCE_DB + 0.005
    strong = {"high": -5.76, "low": -5.76}
    weak = {"high": -6.97, "low": -6.97}
    level = db_off(inside)
    assert trackcheck.needed_track({"nominal": {"high": level, "low": level}, "strong": strong,
                                    "weak": weak})[0] == "nominal"
    level = db_off(outside)
    track, errors = trackcheck.needed_track({"nominal": {"high": level, "low": level}, "strong": strong,
                                             "weak": weak})
    assert track == "strong" and errors["nominal"] == pytest.approx(outside, abs=1e-6)

    # slow at -40 C: nominal 0.42 dB shallow, weak nearer
    cold = {"nominal": {"high": -5.60, "low": -5.60}, "strong": {"high": -5.01, "low": -5.01},
            "weak": {"high": -6.11, "low": -6.11}}
    assert trackcheck.needed_track(cold)[0] == "weak"

    # fast: nominal 0.63 dB deep, strong on target
    fast = {"nominal": {"high": -6.65, "low": -6.65}, "strong": {"high": -6.02, "low": -6.02},
            "weak": {"high": -7.34, "low": -7.34}}
    assert trackcheck.needed_track(fast)[0] == "strong"


def test_needed_track_reads_the_worse_polarity_in_either_order():
    strong = {"high": -5.80, "low": -5.80}
    weak = {"high": -6.95, "low": -6.95}
    for high, low in ((-6.10, db_off(0.38)), (db_off(0.38), -6.10)):
        track, errors = trackcheck.needed_track({"nominal": {"high": high, "low": low}, "strong": strong,
                                                 "weak": weak})
        assert track == "strong" and errors["nominal"] == pytest.approx(0.38, abs=1e-6)
    for high, low in ((-6.10, db_off(0.30)), (db_off(0.30), -6.10)):
        assert trackcheck.needed_track({"nominal": {"high": high, "low": low}, "strong": strong,
                                        "weak": weak})[0] == "nominal"


def test_needed_track_is_the_nearest_outside_the_tolerance_in_any_order():
    per_track = {"nominal": {"high": -5.56, "low": -5.60}, "strong": {"high": -4.91, "low": -4.95},
                 "weak": {"high": -6.08, "low": -6.10}}
    track, errors = trackcheck.needed_track(per_track)
    assert track == "weak"
    assert errors["weak"] == pytest.approx(0.08, abs=1e-3) and errors["nominal"] == pytest.approx(0.46, abs=1e-3)
    reordered = {name: per_track[name] for name in ("weak", "strong", "nominal")}
    assert trackcheck.needed_track(reordered)[0] == "weak"

    strong = {"nominal": {"high": -6.42, "low": -6.40}, "strong": {"high": -5.99, "low": -6.00},
              "weak": {"high": -7.01, "low": -7.0}}
    assert trackcheck.needed_track(strong)[0] == "strong"
    swapped = dict(strong, strong=strong["weak"], weak=strong["strong"])
    assert trackcheck.needed_track(swapped)[0] == "weak"


@pytest.mark.parametrize("absent", ["nominal", "strong", "weak"])
def test_needed_track_refuses_a_missing_track(absent):
    per_track = {track: {"high": -6.0, "low": -6.0} for track in deemph.TRACKS if track != absent}
    with pytest.raises(trackcheck.CheckError):
        trackcheck.needed_track(per_track)


def test_shunt_ratio_of_known_legs():
    vdd = 1.2
    # drive leg 200 ohm into 200 ohm at vdd/2: the pad sits halfway between vdd and vdd/2
    drive = {"vp": 0.9}
    # shunt legs of 300 ohm each, txp held at vdd and txn at vss through 200 ohm: 1.2 V over 1000 ohm
    shunt = {"vp": 1.2 - 200 * 1.2e-3, "vn": 200 * 1.2e-3}
    assert trackcheck.shunt_ratio(drive, shunt, vdd) == pytest.approx(1.5)
    # a swapped pad pair gives no current in the right direction
    with pytest.raises(trackcheck.CheckError):
        trackcheck.shunt_ratio({"vp": 0.5}, shunt, vdd)


def result(point, picked, needed, errors=None):
    levels = {track: {"high": -6.0, "low": -6.0} for track in deemph.TRACKS}
    errors = errors or {"nominal": 0.2, "strong": 0.4, "weak": 0.6}
    return {"point": point, "pu": 26, "pd": 21, "picked": picked, "needed": needed, "errors_db": errors,
            "levels": levels, "ratio": 1.0, "pin_mv": 700.0, "weak_mv": 710.0, "strong_mv": 690.0, "vdd": 1.2}


def test_report_flags_a_wrong_pick_and_a_level_out_of_limit():
    table, failures = trackcheck.report([result("tt -40 C", "nominal", "nominal")])
    assert failures == [] and "| tt -40 C | 26/21 |" in table and "| 0.200 | nominal | nominal |" in table
    _, failures = trackcheck.report([result("tt -40 C", "strong", "nominal")])
    assert failures == ["tt -40 C: the step picked strong, setting 16 needs nominal"]
    _, failures = trackcheck.report([result("slow -40 C", "weak", "weak",
                                            {"nominal": 0.6, "strong": 1.1, "weak": 0.51})])
    assert len(failures) == 1 and "0.51 dB" in failures[0]
    _, failures = trackcheck.report([result("fast 105 C", None, "nominal")])
    assert len(failures) == 1


def test_report_flags_a_picked_track_out_of_limit():
    _, failures = trackcheck.report([result("fast -40 C", "nominal", "strong",
                                            {"nominal": 0.63, "strong": 0.02, "weak": 1.3})])
    assert failures == ["fast -40 C: the step picked nominal, setting 16 needs strong",
                        "fast -40 C: the picked track nominal is 0.63 dB from -6.02 dB"]

    # a picked track inside the limit is only a wrong pick
    _, failures = trackcheck.report([result("tt 25 C", "strong", "nominal",
                                            {"nominal": 0.28, "strong": 0.27, "weak": 0.9})])
    assert failures == ["tt 25 C: the step picked strong, setting 16 needs nominal"]


def test_target_is_setting_16():
    assert trackcheck.TARGET_DB == pytest.approx(20 * math.log10(0.5))


def pwl_points(line):
    """(time, volts) pairs of a PWL source line written by drivestate.pwl."""
    words = line.split("pwl(")[1].rstrip(")").replace("\n+", " ").split()
    values = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


def test_s8_states_share_one_run(monkeypatch, tmp_path):
    calls = []

    def fake_settle(corner, folder, states, load, setup, name, holds, loads, options):
        calls.append((states, load, holds, loads, options))
        return {"drive": {"vp": 0.9, "vn": 0.3}, "shunt": {"vp": 0.96, "vn": 0.24}}

    monkeypatch.setattr(trackcheck.drivestate, "settle", fake_settle)
    drive, shunt = trackcheck.s8_states("tt", tmp_path, None, 23, 15, options="noopiter")
    assert drive == {"vp": 0.9, "vn": 0.3} and shunt == {"vp": 0.96, "vn": 0.24}
    assert len(calls) == 1
    states, load, holds, loads, options = calls[0]
    assert options == "noopiter"

    # drive first, from the start state, then the shunt state on its long hold
    assert list(states) == ["drive", "shunt"]
    assert states["drive"].high == ("s8_drive",) and states["shunt"].high == ("s8_shunt",)
    assert (states["drive"].pu, states["drive"].pd) == (23, 15) == (states["shunt"].pu, states["shunt"].pd)
    assert holds == {"shunt": trackcheck.VMID_HOLD}

    # the holds move from the drive load's levels to the shunt load's with the shunt state
    assert load == trackcheck.S8_DRIVE_LOAD and loads == {"shunt": trackcheck.S8_SHUNT_LOAD}


def test_s8_deck_holds_both_states_and_the_options(stopped_driver_decks, tmp_path):
    setup, decks = stopped_driver_decks
    with pytest.raises(trackcheck.spice.SimulationError):
        trackcheck.s8_states("tt", tmp_path, setup, 23, 15, options="noopiter")
    assert len(decks) == 1
    text = decks[0]
    assert "\n.option noopiter\n" in text and "tran 10p 1.8e-08 0 2e-10" in text
    hold = next(line for line in text.splitlines() if line.startswith("vholdp"))
    assert pwl_points(hold)[-1] == (pytest.approx(6.05e-9), 1.2)

    # s8_drive high through the drive state only, s8_shunt from the shunt state on
    source = {line.split()[0]: line for line in text.replace("\n+ ", " ").splitlines() if line.startswith("vs_s8")}
    assert pwl_points(source["vs_s8_shunt"])[-1] == (pytest.approx(6.05e-9), 1.2)
    assert pwl_points(source["vs_s8_drive"])[-1] == (pytest.approx(6.05e-9), 0.0)


def test_point_names_with_the_supplies_apart():
    assert trackcheck.point_name("tt", -40, None) == "tt -40 C"
    assert trackcheck.point_name("tt", 105, 1.14) == "tt 105 C 1.14 V"
    assert trackcheck.point_name("fast", -40, 1.14, 1.26) == "fast -40 C 1.14 V vddtx 1.26 V"
    apart = [point for point in trackcheck.POINTS if point[3] is not None]
    assert {(vdd, vddtx) for _, _, vdd, vddtx in apart} == {(1.26, 1.14), (1.14, 1.26)}
    assert {corner for corner, *_ in apart} == {"tt", "slow", "fast"}


def test_replica_decks_feed_vddtx_apart(tmp_path):
    from sst_tx import replica
    text = replica.deck("tt", tmp_path, 1.26, 25, 1.14)
    assert "\nvdd vdd 0 1.26\n" in text and "\nvddtx vddtx 0 1.14\n" in text
    assert "\nrrefpd zq_pd vdd 600.0\n" in text
    assert "xref tap_hi tap_lo rep_shunt rep_bound vdd vss vddtx tx_zqref" in text
    assert "\nvddtx vddtx 0 1.2\n" in replica.shunt_deck("tt", tmp_path, 1.2, 26, 21, 25)
