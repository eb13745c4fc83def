#!/usr/bin/env python3
"""Output-stage supply charge per bit of tx_driver at setting 16 under PRBS7 into the channel."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import (balance, bits as bitcheck, calibration, deemph, drivestate, lines as segment_lines,  # noqa: E402
                    prbs, spice, wave)
from sst_tx.drivestate import State  # noqa: E402

SETTING = 16
UI = 400e-12
DATA_EDGE = 40e-12
PATTERN = (7, 0x7F)
SETTLE_BITS = 4
# Three tail bits leave room for a data-to-pad delay of 3.3 UI, against 1.8 UI at slow and 105 C.
TAIL_BITS = 3
COMPARE_BITS = prbs.period(7)
MAX_STEP = 25e-12
# A pad edge of 60 to 80 ps (20 to 80%) starts switching about 50 ps ahead of its crossing, so each
# window opens that much earlier to keep the whole edge in its own bit.
LEAD = 50e-12
CLASSES = ("transition_after_transition", "transition_after_steady",
           "steady_after_transition", "steady_after_steady")
CHARGES = "charges.txt"
# The pads drive the lane's load, whose near-end voltage carries the line's reflections and
# frequency-dependent input impedance, and the SST output current follows the pad voltage.
LOAD = drivestate.ChannelLoad()
FIGURES = "figures.txt"


class SupplyError(ValueError):
    pass


def pattern():
    """The bits sent: a settling lead-in, one whole PRBS7 period, and TAIL_BITS that carry the last windows
    through the driver's delay."""
    return prbs.prbs(PATTERN[0], SETTLE_BITS + COMPARE_BITS + TAIL_BITS, PATTERN[1])


def bit_charges(time, current, starts):
    """Charge of each window [start, start + UI] by the trapezoid rule on the record."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise SupplyError("time and current must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise SupplyError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SupplyError("time does not rise")
    if starts.size == 0 or starts.min() < time[0] or starts.max() + UI > time[-1]:
        raise SupplyError("a bit window lies outside the record")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))

    # linear current inside the sample step that holds a window edge
    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        t0, t1 = time[index], time[index + 1]
        i0, i1 = current[index], current[index + 1]
        fraction = (at - t0) / (t1 - t0)
        part = (at - t0) * (i0 + (i0 + (i1 - i0) * fraction)) / 2
        return cumulative[index] + part

    return integral(starts + UI) - integral(starts)


def classify(stream, indices):
    """Class of each bit: transition or not, after a transition or not."""
    stream = np.asarray(stream)
    indices = np.asarray(indices)
    if indices.min() < 2:
        raise SupplyError("a classified bit needs two bits before it")
    now = stream[indices] != stream[indices - 1]
    before = stream[indices - 1] != stream[indices - 2]
    names = np.empty(indices.size, dtype=object)
    names[now & before] = CLASSES[0]
    names[now & ~before] = CLASSES[1]
    names[~now & before] = CLASSES[2]
    names[~now & ~before] = CLASSES[3]
    return names


def ripple(charges, classes, minimum=COMPARE_BITS):
    """Ripple in % of the mean charge, and the mean charge of each class in C."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < minimum:
        raise SupplyError(f"{charges.size} bits, fewer than {minimum}")
    mean = charges.mean()
    if not mean > 0:
        raise SupplyError(f"mean charge {mean:.4g} C is not positive")
    result = {"ripple_pct": float(np.max(np.abs(charges - mean)) / mean * 100), "mean": float(mean)}
    for name in CLASSES:
        members = charges[np.asarray(classes) == name]
        if members.size == 0:
            raise SupplyError(f"no bit of class {name}")
        result[name] = float(members.mean())
    return result


def worst_bit(charges, stream, indices):
    """The bit furthest from the mean charge: its stream index, its charge and its history.

    The history is bits n-2, n-1 and n written as binary digits of a decimal integer
    (0, 1, 10, 11, 100 ... 111). A tie goes to the earlier bit.
    """
    charges = np.asarray(charges, dtype=float)
    indices = np.asarray(indices)
    stream = np.asarray(stream)
    if charges.size == 0 or charges.shape != indices.shape:
        raise SupplyError("charges and bit indices must be equal, non-empty arrays")
    if not np.all(np.isfinite(charges)):
        raise SupplyError("a bit charge is not finite")
    if indices.min() < 2 or indices.max() >= stream.size:
        raise SupplyError("a bit's history lies outside the stream")
    worst = int(np.argmax(np.abs(charges - charges.mean())))
    index = int(indices[worst])
    history = int("".join(str(int(b)) for b in stream[index - 2:index + 1]))
    return index, float(charges[worst]), history


def windows(data, vdd, first, count):
    """Start of every bit window, LEAD ahead of the pad crossing that the bit's data edge makes.

    The driver's delay from the data line to the pads is taken from the first data
    edge and the first pad crossing, and the phase from the mean of every data
    crossing, so bits without an edge share it. Each window then holds the
    whole of the output stage's switching for its own edge.

    The phase gives the data line's lag behind its bit only modulo a UI. Lags from
    10 ps early (a line with no delay of its own, where rounding can put the mean a
    little early) to UI/2 are placed, and any other raises, because a lag taken a UI
    off would move every window by a bit.
    """
    time = np.asarray(data["time"], dtype=float)
    line = np.asarray(data["v(data)"], dtype=float)
    pad = np.asarray(data["v(txp)"], dtype=float) - np.asarray(data["v(txn)"], dtype=float)
    edges = wave.crossings(time, line, vdd / 2)
    if edges.size < 8:
        raise SupplyError(f"{edges.size} data edges, fewer than 8")
    crossings = wave.crossings(time, pad, 0.0)
    if np.any(crossings < edges[0] - UI / 2):
        raise SupplyError("the pads cross before the first data edge")
    if crossings.size == 0:
        raise SupplyError("the pads never cross")
    delay = crossings[0] - edges[0]
    if not -UI / 2 < delay < 4 * UI:
        raise SupplyError(f"data to pad delay of {delay:.4g} s is out of range")
    phase = bitcheck.crossing_phase(time, line - vdd / 2, UI, 0.0, time[0], time[-1])
    earliest = -10e-12
    if UI / 2 <= phase * UI < UI + earliest:
        raise SupplyError(f"the data line lags its bits by {phase * UI * 1e12:.0f} ps modulo the UI, outside "
                          f"the {earliest * 1e12:.0f} to {UI / 2 * 1e12:.0f} ps that the windows can place")
    phase = phase - 1 if phase >= 0.5 else phase
    return (np.arange(first, first + count) + phase) * UI + delay - LEAD, delay


def measure(data, stream, vdd, first=SETTLE_BITS, count=COMPARE_BITS):
    starts, delay = windows(data, vdd, first, count)
    charges = bit_charges(data["time"], -data["i(vvddtx)"], starts)
    indices = np.arange(first, first + count)
    classes = classify(stream, indices)
    result = ripple(charges, classes, minimum=min(count, COMPARE_BITS))
    result["delay"] = delay
    result["charges"] = charges
    result["indices"] = indices
    result["worst_index"], result["worst"], result["worst_history"] = worst_bit(charges, stream, indices)
    return result


def write_charges(path, indices, stream, charges):
    """Each bit's stream index, its bit and the charge it drew in pC, one bit a line."""
    lines = ["# bit index, bit, charge from vddtx (pC)"]
    lines += [f"{int(i)} {int(stream[i])} {q * 1e12:.6f}" for i, q in zip(indices, charges)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_charges(path):
    """Bit indices, bits and charges in C from a file of write_charges."""
    path = Path(path)
    if not path.exists():
        raise SupplyError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            index, bit, charge = int(words[0]), int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise SupplyError(f"{path}:{number}: not an index, a bit and a charge: {line!r}") from None
        if len(words) != 3 or bit not in (0, 1) or not np.isfinite(charge):
            raise SupplyError(f"{path}:{number}: not an index, a bit and a charge: {line!r}")
        rows.append((index, bit, charge * 1e-12))
    if not rows:
        raise SupplyError(f"{path}: no bits")
    indices, bits, charges = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(indices) != 1):
        raise SupplyError(f"{path}: bit indices do not run in steps of one")
    return indices, bits, charges


def transient(corner, folder, setup, pu, pd, stream, track=None, bal=None, load=LOAD):
    folder = Path(folder)
    state = State(int(stream[0]), int(stream[0]), SETTING, pu, pd, track=track, bal=bal)
    sources = segment_lines.bit_sources([int(bit) for bit in stream], setup.vdd, UI, DATA_EDGE)
    lines = drivestate.circuit(setup, state, load, sources=sources)
    stop = (len(stream) + 0.5) * UI
    output = folder / "supply.txt"
    output.unlink(missing_ok=True)
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran 2p {stop:.6g} 0 {MAX_STEP:.6g}",
               f"wrdata {output.name} v(data) v(txp) v(txn) i(vvddtx) i(vvdd) i(vvdd_seg)"]
    text = drivestate.deck(f"tx_driver supply charge, {corner}, setting {SETTING}", lines, control, options=drivestate.HELD_OPTIONS)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "supply")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = wave.load(output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SupplyError(f"run ended at {data['time'][-1]:.4g} s before {stop:.4g} s")
    return data, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run(corner, folder, files=None, cells=None, bal=None, codes=None):
    """The bench at a corner on zqcal's codes and track; bal replaces the balance table's codes."""
    folder = Path(folder)
    setup = drivestate.setup(corner, folder, files, cells)
    codes = codes or calibration.codes(corner, folder)
    track = codes["track"]
    code = balance.code(SETTING, track) if bal is None else balance.code_of(bal)
    stream = pattern()
    data, cpu = transient(corner, folder, setup, codes["pu"], codes["pd"], stream, track, code)
    found = measure(data, stream, setup.vdd)
    write_charges(folder / CHARGES, found["indices"], stream, found["charges"])
    result = {"ripple_pct": found["ripple_pct"], "bits": COMPARE_BITS, "mean_pc": found["mean"] * 1e12,
              "data_to_pad_ps": found["delay"] * 1e12}
    for name in CLASSES:
        result[f"{name}_pc"] = found[name] * 1e12
    result["worst_bit_index"] = int(found["worst_index"])
    result["worst_bit_pc"] = found["worst"] * 1e12
    result["worst_bit_history"] = int(found["worst_history"])
    for name, value in zip(balance.CLASSES, code):
        result[f"balance_{name}"] = int(value)
    result["balance_from_table"] = int(bal is None)
    result["pu_code"] = int(codes["pu"])
    result["pd_code"] = int(codes["pd"])
    result["track"] = deemph.TRACKS.index(track)
    result["cpu_s"] = cpu + codes.get("cpu", 0.0)
    return result


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/supply/CORNER)")
    parser.add_argument("--temp", type=float, help="temperature outside signoff (default the corner's)")
    parser.add_argument("--bal", type=balance.parse,
                        help="balance codes in place of the table's, steady,trans_steady")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "supply" / args.corner)
    return args, folder


def main(argv=None):
    args, folder = arguments(argv)
    corner = args.corner
    try:
        if args.temp is not None:
            if os.environ.get("SIGNOFF_HEADER"):
                raise ValueError("--temp is for runs outside signoff, which sets its own header")
            # The replica and the driver decks take their header from here, as under signoff.
            os.environ["SIGNOFF_HEADER"] = str(spice.header_at(corner, folder, args.temp).resolve())
        result = run(corner, folder, bal=args.bal)
    except drivestate.BENCH_ERRORS as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    drivestate.print_figures(result)
    lines = [f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in result.items()]
    (folder / FIGURES).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
