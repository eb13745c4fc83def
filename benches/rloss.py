#!/usr/bin/env python3
"""Differential return loss at the pads of tx_driver at setting 16, drive and shunt states, on zqcal's codes."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import calibration, deemph, drivestate, spice, wave  # noqa: E402
from sst_tx.drivestate import Load, State  # noqa: E402

SETTING = 16
START = 10e6
STOP = 1.25e9
POINTS = 125
REFERENCE_OHM = 100.0

# each pad through 50 ohm to vdd/2, so the port is 100 ohm differential and holds mission levels
PORT = Load("hold", REFERENCE_OHM / 2, 0.5, ac=True)

# transition bits drive every enabled segment; non-transition bits of setting 16 shunt s8
# (bit, previous bit), held on the segment lines
STATES = {"drive_high": (1, 0), "drive_low": (0, 1), "shunt_high": (1, 1), "shunt_low": (0, 0)}


class ReturnLossError(ValueError):
    pass


def reflection(frequency, vdiff, stop=STOP):
    """SDD11 from the differential pad voltage under a 1 V source behind the reference port.

    The port's own impedance is the reference, so SDD11 = 2 * vdiff - 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    vdiff = np.asarray(vdiff, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != vdiff.shape:
        raise ReturnLossError("frequency and voltage must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vdiff))):
        raise ReturnLossError("non-finite point")
    if np.any(np.diff(frequency) <= 0):
        raise ReturnLossError("frequency does not rise")
    if frequency[-1] < stop * (1 - 1e-9):
        raise ReturnLossError(f"sweep ends at {frequency[-1]:.4g} Hz, short of {stop:.4g} Hz")
    return 2 * vdiff - 1


def return_loss(frequency, vdiff, stop=STOP):
    """Worst return loss up to stop in positive dB, and the frequency where it falls."""
    s11 = reflection(frequency, vdiff, stop)
    keep = np.asarray(frequency) <= stop * (1 + 1e-9)
    magnitude = np.abs(s11[keep])
    if np.any(magnitude >= 1):
        raise ReturnLossError("reflection of 1 or more: the port sees no passive load")
    worst = int(np.argmax(magnitude))
    return float(-20 * np.log10(magnitude[worst])), float(np.asarray(frequency)[keep][worst])


def worst_state(losses):
    """The state with the least return loss, from {state: (dB, Hz)}."""
    if not losses:
        raise ReturnLossError("no state measured")
    return min(losses, key=lambda name: losses[name][0])


def impedance(vdiff):
    """Differential impedance seen into the pads, from one point of the same port run."""
    s11 = 2 * complex(vdiff) - 1
    return REFERENCE_OHM * (1 + s11) / (1 - s11)


def ac_waves(corner, folder, setup, pu, pd, track=None):
    states = {name: State(bit, previous, SETTING, pu, pd, track=track) for name, (bit, previous) in STATES.items()}
    names = list(states)
    control = ["set wr_singlescale", "set wr_vecnames"]
    previous = states[names[0]]
    for name in names:
        path = Path(folder) / f"ac_{name}.txt"
        path.unlink(missing_ok=True)
        control += drivestate.alter_lines(setup, previous, states[name])
        control += [f"ac lin {POINTS} {START:.6g} {STOP:.6g}",
                    "let vdiff = v(txp) - v(txn)",
                    f"wrdata {path.name} re(vdiff) im(vdiff)"]
        previous = states[name]
    lines = drivestate.circuit(setup, states[names[0]], PORT)
    text = drivestate.deck(f"tx_driver return loss, {corner}, setting {SETTING}", lines, control, options=drivestate.HELD_OPTIONS)
    spice.run(text, folder, "rloss")
    result = {}
    for name in names:
        data = wave.load(Path(folder) / f"ac_{name}.txt")
        if "frequency" not in data or "re(vdiff)" not in data or "im(vdiff)" not in data:
            raise ReturnLossError(f"ac_{name}.txt lacks a column")
        result[name] = (data["frequency"], data["re(vdiff)"] + 1j * data["im(vdiff)"])
    return result


def run(corner, folder, files=None, cells=None, codes=None):
    """The bench at a corner on zqcal's codes and track, or on the codes given (pu, pd, track)."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = drivestate.setup(corner, folder, files, cells)
    codes = codes or calibration.codes(corner, folder)
    pu, pd = int(codes["pu"]), int(codes["pd"])
    track = codes.get("track") or deemph.track(pu, pd)
    if track not in deemph.TRACKS:
        raise ReturnLossError(f"no track {track!r}")
    waves = ac_waves(corner, folder, setup, pu, pd, track)
    result = {}
    losses = {}
    for name, (frequency, vdiff) in waves.items():
        losses[name] = return_loss(frequency, vdiff)
        result[f"{name}_db"] = losses[name][0]
        result[f"{name}_zdiff_ohm"] = abs(impedance(vdiff[0]))
    worst = worst_state(losses)
    result["return_loss_db"] = losses[worst][0]
    result["worst_frequency_ghz"] = losses[worst][1] / 1e9
    result["pu_code"] = pu
    result["pd_code"] = pd
    result["track"] = deemph.TRACKS.index(track)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result, worst


def main(argv=None):
    corner, folder = drivestate.bench_arguments("rloss", __doc__, argv)
    try:
        result, worst = run(corner, folder)
    except drivestate.BENCH_ERRORS as error:
        print(f"rloss: {error}", file=sys.stderr)
        return 1
    print(f"worst state: {worst}", file=sys.stderr)
    drivestate.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
