#!/usr/bin/env python3
"""De-emphasis of every setting from the settled pad levels of tx_driver."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import deemph, drivestate  # noqa: E402
from sst_tx.drivestate import Load, State  # noqa: E402

STATES = ("transition_high", "transition_low", "steady_high", "steady_low")

# vmid's decoupling settles through the shunt legs, slowest at setting 1 (about 4 ns with s1 alone shunting)
VMID_HOLD = 12e-9

# s8 alone, held so that each leg drops vdd/4 with the 200 ohm leg at its target
S8_DRIVE = ("s8_drive",)
S8_SHUNT = ("s8_shunt",)
S8_DRIVE_LOAD = Load("hold", 200.0, 0.5)
S8_SHUNT_LOAD = Load("hold", 200.0, 1.0, 0.0)


class DeemphError(ValueError):
    pass


def setting_db(levels):
    """De-emphasis of one setting in dB for each polarity, from its four differential levels.

    Each is the non-transition level over the transition level of the same sign,
    so 0 dB means no attenuation and deeper settings give more negative values.
    """
    missing = [name for name in STATES if name not in levels]
    if missing:
        raise DeemphError(f"no level for {', '.join(missing)}")
    result = {}
    for sign, polarity in ((1, "high"), (-1, "low")):
        transition = sign * levels[f"transition_{polarity}"]
        steady = sign * levels[f"steady_{polarity}"]
        if not (math.isfinite(transition) and math.isfinite(steady)):
            raise DeemphError(f"{polarity} level is not a number")
        if transition <= 0 or steady <= 0:
            raise DeemphError(f"{polarity} levels {transition * sign:.4g} and {steady * sign:.4g} V "
                              "do not have the sign of the data")
        result[polarity] = 20 * math.log10(steady / transition)
    return result


def figures(per_setting):
    """The rows' figures from {setting: {"high": dB, "low": dB}} of every setting 0 to 16.

    error_db is the largest distance from nominal of either polarity, step_db the
    largest change between adjacent settings in either polarity. deepest_db and
    shallowest_db are attenuations (positive dB): the polarity of setting 16 with
    the least attenuation, and the polarity of setting 0 farthest from 0 dB.
    """
    settings = list(deemph.SETTINGS)
    missing = [k for k in settings if k not in per_setting]
    if missing:
        raise DeemphError(f"no de-emphasis for settings {missing}")
    polarities = ("high", "low")
    error = max(abs(per_setting[k][p] - deemph.nominal_db(k)) for k in settings for p in polarities)
    step = max(abs(per_setting[k + 1][p] - per_setting[k][p]) for k in settings[:-1] for p in polarities)
    deepest = min(-per_setting[settings[-1]][p] for p in polarities)
    shallowest = max((-per_setting[settings[0]][p] for p in polarities), key=abs)
    return {"error_db": error, "step_db": step, "deepest_db": deepest, "shallowest_db": shallowest}


def shunt_ratio(drive, shunt, vdd):
    """s8's shunt-leg resistance over its drive-leg resistance, from held-pad levels.

    drive: txp pulled up against 200 ohm to vdd/2. shunt: s8 parked in shunt with
    txp held through 200 ohm at vdd and txn at vss, so the current runs from one
    pad's shunt leg through vmid into the other's.
    """
    drive_current = (drive["vp"] - vdd / 2) / S8_DRIVE_LOAD.ohms
    shunt_current = (vdd - shunt["vp"]) / S8_SHUNT_LOAD.ohms
    if drive_current <= 0 or shunt_current <= 0:
        raise DeemphError("s8 carries no current in its drive or shunt state")
    r_drive = (vdd - drive["vp"]) / drive_current
    # half the drop between the pads falls across each shunt leg
    r_shunt = (shunt["vp"] - shunt["vn"]) / 2 / shunt_current
    return r_shunt / r_drive, r_drive, r_shunt


def run(corner, folder, files=None, cells=None):
    folder = Path(folder)
    setup = drivestate.setup(corner, folder, files, cells)
    codes = drivestate.find_codes(corner, folder, setup_=setup)
    pu, pd = codes["pu"], codes["pd"]
    # Both non-transition bits of a setting are held until vmid has settled on its shunt legs.
    # In the cold at slow the weak-track rows put vmid at a slightly different balance on the two
    # polarities, and the weak gates move it slowly. Transition bits do not load vmid.
    states, holds = {}, {}
    for k in deemph.SETTINGS:
        four = drivestate.drive_states(k, pu, pd)
        for name in ("steady_high", "steady_low", "transition_high", "transition_low"):
            states[f"k{k}_{name}"] = four[name]
        holds[f"k{k}_steady_high"] = VMID_HOLD
        holds[f"k{k}_steady_low"] = VMID_HOLD
    levels = drivestate.settle(corner, folder, states, drivestate.DIFF, setup, "settings", holds)
    per_setting = {}
    for k in deemph.SETTINGS:
        per_setting[k] = setting_db({name: drivestate.differential(levels[f"k{k}_{name}"]) for name in STATES})
    result = figures(per_setting)

    drive = drivestate.settle(corner, folder, {"drive": State(1, 1, 0, pu, pd, high=S8_DRIVE)},
                              S8_DRIVE_LOAD, setup, "s8_drive")["drive"]
    # The shunt leg alone charges vmid through its weak gate, slowest at ss and -40 C.
    shunt = drivestate.settle(corner, folder, {"shunt": State(1, 1, 0, pu, pd, high=S8_SHUNT)},
                              S8_SHUNT_LOAD, setup, "s8_shunt", {"shunt": VMID_HOLD})["shunt"]
    ratio, r_drive, r_shunt = shunt_ratio(drive, shunt, setup.vdd)

    result.update({
        "setting16_high_db": per_setting[16]["high"],
        "setting16_low_db": per_setting[16]["low"],
        "swing_transition_mv": (levels["k0_transition_high"]["vp"] - levels["k0_transition_high"]["vn"]) * 1e3,
        "s8_shunt_to_drive": ratio,
        "s8_drive_ohm": r_drive,
        "s8_shunt_ohm": r_shunt,
        "pu_code": pu,
        "pd_code": pd,
        "pu_ohm": codes["pu_ohm"],
        "pd_ohm": codes["pd_ohm"],
    })
    return result, per_setting


def main(argv=None):
    corner, folder = drivestate.bench_arguments("deemph", __doc__, argv)
    try:
        result, per_setting = run(corner, folder)
    except drivestate.BENCH_ERRORS as error:
        print(f"deemph: {error}", file=sys.stderr)
        return 1
    for k, values in per_setting.items():
        print(f"setting {k:2d}: nominal {deemph.nominal_db(k):6.2f} dB, high {values['high']:6.2f} dB, "
              f"low {values['low']:6.2f} dB", file=sys.stderr)
    drivestate.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
