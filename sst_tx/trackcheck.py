"""Shunt track check: the track that the shunt step picks against the one that setting 16 needs."""

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sst_tx import deemph, drivestate, parallel, replica, spice, zqsearch
from sst_tx.drivestate import Load, State

ROOT = Path(__file__).resolve().parent.parent
TARGET_DB = deemph.nominal_db(16)
LIMIT_DB = 0.5

# Nominal is needed wherever setting 16 on it is within this of -6.02 dB, even where another track
# is nearer, because it shunts fewer segments, draws less supply and leaves tx_balance's codes room.
# Isolated non-transition bits read up to 0.17 dB worse than the settled states (strong track, tt,
# 105 C), so 0.33 dB settled keeps them inside deemph_error's 0.5 dB. Nominal sits 0.42 dB off at
# slow and -40 C and 0.60 dB or more at fast, where the weak and the strong track must be taken.
NOMINAL_TOLERANCE_DB = 0.33

# every corner at both temperature ends, tt at 25 C, the three points where the codes once took the
# wrong row, and each corner with vdd and vddtx at opposite ends of their range
POINTS = (
    ("tt", -40, None, None), ("tt", 25, None, None), ("tt", 105, None, None), ("slow", -40, None, None),
    ("slow", 105, None, None), ("fast", -40, None, None), ("fast", 105, None, None), ("tt", -40, 1.26, None),
    ("tt", 105, 1.14, None),
    ("tt", 25, 1.26, 1.14), ("tt", 25, 1.14, 1.26), ("slow", 105, 1.26, 1.14), ("slow", 105, 1.14, 1.26),
    ("fast", -40, 1.26, 1.14), ("fast", -40, 1.14, 1.26),
)

# both non-transition bits are held until vmid settles on its shunt legs, as in the deemph bench
VMID_HOLD = 12e-9
S8_DRIVE_LOAD = Load("hold", 200.0, 0.5)
S8_SHUNT_LOAD = Load("hold", 200.0, 1.0, 0.0)
STATES = ("transition_high", "transition_low", "steady_high", "steady_low")


class CheckError(RuntimeError):
    pass


def point_name(corner, temp, vdd, vddtx=None):
    name = f"{corner} {temp:g} C"
    if vdd is not None:
        name = f"{name} {vdd:g} V"
    return name if vddtx is None else f"{name} vddtx {vddtx:g} V"


def setting_db(levels):
    """Setting 16's level of each polarity in dB, from its four differential levels in volts."""
    missing = [name for name in STATES if name not in levels]
    if missing:
        raise CheckError(f"no level for {', '.join(missing)}")
    result = {}
    for sign, polarity in ((1, "high"), (-1, "low")):
        transition, steady = sign * levels[f"transition_{polarity}"], sign * levels[f"steady_{polarity}"]
        if not (math.isfinite(transition) and math.isfinite(steady)) or transition <= 0 or steady <= 0:
            raise CheckError(f"{polarity} levels {transition:.4g} and {steady:.4g} V do not have the data's sign")
        result[polarity] = 20 * math.log10(steady / transition)
    return result


def error_db(levels):
    """Distance of a track's worse polarity from the nominal -6.02 dB."""
    return max(abs(value - TARGET_DB) for value in levels.values())


def needed_track(per_track):
    """The track that setting 16 needs and every track's error in dB.

    per_track maps every track to its {"high": dB, "low": dB}. Nominal is needed within
    NOMINAL_TOLERANCE_DB of -6.02 dB, otherwise the nearest track.
    """
    missing = [track for track in deemph.TRACKS if track not in per_track]
    if missing:
        raise CheckError(f"no levels for tracks {missing}")
    errors = {track: error_db(per_track[track]) for track in deemph.TRACKS}
    if errors["nominal"] <= NOMINAL_TOLERANCE_DB:
        return "nominal", errors
    nearest = min(errors, key=lambda track: (errors[track], deemph.TRACKS.index(track)))
    return nearest, errors


def shunt_ratio(drive, shunt, vdd):
    """s8's shunt leg over its drive leg from the held-pad levels, as the deemph bench takes them."""
    drive_current = (drive["vp"] - vdd / 2) / S8_DRIVE_LOAD.ohms
    shunt_current = (vdd - shunt["vp"]) / S8_SHUNT_LOAD.ohms
    if drive_current <= 0 or shunt_current <= 0:
        raise CheckError("s8 carries no current in its drive or shunt state")
    return ((shunt["vp"] - shunt["vn"]) / 2 / shunt_current) / ((vdd - drive["vp"]) / drive_current)


def s8_ratio(corner, folder, setup, pu, pd):
    """s8's shunt-to-drive ratio on tx_driver at the codes, from its two held-pad states."""
    return shunt_ratio(*s8_states(corner, folder, setup, pu, pd), setup.vddtx)


def s8_states(corner, folder, setup, pu, pd, name="s8_states", options=""):
    """Held-pad levels of s8's drive state and then its shunt state, from one transient.

    Both pads are held at S8_DRIVE_LOAD's levels through the start and drive states,
    then step to S8_SHUNT_LOAD's as the shunt state begins. Returns the (drive, shunt)
    levels. The drive state comes first, straight after the start state: a drive state after
    the shunt state starts from its vmid and reads 0.07 mV off at tt and -40 C.
    """
    states = {"drive": State(1, 1, 0, pu, pd, high=("s8_drive",)),
              "shunt": State(1, 1, 0, pu, pd, high=("s8_shunt",))}
    levels = drivestate.settle(corner, folder, states, S8_DRIVE_LOAD, setup, name, {"shunt": VMID_HOLD},
                               loads={"shunt": S8_SHUNT_LOAD}, options=options)
    return levels["drive"], levels["shunt"]


def check_point(corner, temp, vdd, folder, vddtx=None):
    """Replica table, zqcal search and the settled setting-16 level of every track at one point.

    vdd, where given, replaces the corner's supply, and vddtx, where given, sets the output
    stage and the replica legs apart from vdd.
    """
    folder = Path(folder)
    corner_vdd = float(spice.corners()[corner]["vdd"])
    vdd = corner_vdd if vdd is None else vdd
    table = replica.table(corner, folder / "replica", temp=temp, vdd=vdd, vddtx=vddtx)
    found = zqsearch.find_codes(table, folder / "zqsearch")
    if found["fail"]:
        raise CheckError(f"zqcal failed (pu {found['pu']}, pd {found['pd']})")
    pu, pd = found["pu"], found["pd"]

    setup = drivestate.setup(corner, folder / "driver")
    setup.header = spice.header_at(corner, folder / "driver", temp)
    setup.vdd = vdd
    setup.output_supply = vddtx
    states, holds = {}, {}
    for track in deemph.TRACKS:
        for name, state in drivestate.drive_states(16, pu, pd).items():
            label = f"{track}_{name}"
            states[label] = dataclasses.replace(state, track=track)
            if name.startswith("steady"):
                holds[label] = VMID_HOLD
    levels = drivestate.settle(corner, folder / "driver", states, drivestate.DIFF, setup, "setting16", holds)
    per_track = {track: setting_db({name: drivestate.differential(levels[f"{track}_{name}"]) for name in STATES})
                 for track in deemph.TRACKS}
    needed, errors = needed_track(per_track)

    ratio = s8_ratio(corner, folder / "driver", setup, pu, pd)
    read = replica.read(table)
    pin = read.shunt_uv.get((found["rep_pu"], found["rep_pd"]))
    return {"point": point_name(corner, temp, None if vdd == corner_vdd and vddtx is None else vdd, vddtx),
            "pu": pu, "pd": pd, "picked": found.get("track"), "needed": needed,
            "errors_db": errors,
            "levels": {track: per_track[track] for track in deemph.TRACKS},
            "ratio": ratio,
            "pin_mv": None if pin is None else pin / 1000,
            "weak_mv": read.tap_weak_uv / 1000, "strong_mv": read.tap_strong_uv / 1000, "vdd": vdd}


def run(folder, jobs=None, points=POINTS):
    folder = Path(folder)
    with ProcessPoolExecutor(max_workers=jobs or parallel.workers()) as pool:
        futures = [pool.submit(check_point, corner, temp, vdd,
                               folder / point_name(corner, temp, vdd, vddtx).replace(" ", "_"), vddtx)
                   for corner, temp, vdd, vddtx in points]
        return [future.result() for future in futures]


def report(results):
    lines = ["| point | codes | s8 shunt/drive | pin, weak, strong (mV) | nominal | strong | weak | nominal off (dB) "
             "| needed | picked |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for r in results:
        cells = []
        for track in deemph.TRACKS:
            values = r["levels"][track]
            cells.append(f"{values['high']:.2f}/{values['low']:.2f}")
        pin = "-" if r["pin_mv"] is None else f"{r['pin_mv']:.1f}"
        lines.append(f"| {r['point']} | {r['pu']}/{r['pd']} | {r['ratio']:.3f} | {pin}, {r['weak_mv']:.1f}, "
                     f"{r['strong_mv']:.1f} | " + " | ".join(cells) + f" | {r['errors_db']['nominal']:.3f} "
                     f"| {r['needed']} | {r['picked']} |")
        errors = r["errors_db"]
        nearest = min(errors.values())
        if nearest > LIMIT_DB:
            failures.append(f"{r['point']}: the nearest track is {nearest:.2f} dB from nominal")
        if r["picked"] != r["needed"]:
            failures.append(f"{r['point']}: the step picked {r['picked']}, setting 16 needs {r['needed']}")
        if r["picked"] in errors and errors[r["picked"]] > LIMIT_DB and errors[r["picked"]] > nearest:
            failures.append(f"{r['point']}: the picked track {r['picked']} is {errors[r['picked']]:.2f} dB "
                            "from -6.02 dB")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(spice.BUILD / "trackcheck"))
    parser.add_argument("--jobs", type=int, default=None, help="points side by side (default SST_TX_WORKERS)")
    args = parser.parse_args(argv)
    try:
        results = run(args.folder, args.jobs)
    except (CheckError, replica.TableError, zqsearch.SearchError, spice.SimulationError,
            drivestate.StateError, parallel.TaskError) as error:
        print(f"trackcheck: {error}", file=sys.stderr)
        return 1
    table, failures = report(results)
    print(table)
    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"trackcheck.points = {len(results)}")
    print(f"trackcheck.failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
