#!/usr/bin/env python3
"""Differential return loss at the pads of tx_outstage alone, in the drive state at its own codes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import drivestate, spice, wave  # noqa: E402

CELL = "tx_outstage"
CODES = range(64)
TARGET_OHM = 50.0


def segment_pins(pad):
    pins = []
    for segment in ("15", "8", "4"):
        pins += [f"{pad}{segment}_ub"] + [f"{pad}{segment}_u{bit}" for bit in range(6)]
        pins += [f"{pad}{segment}_db"] + [f"{pad}{segment}_d{bit}" for bit in range(6)]
        if segment != "15":
            pins += [f"{pad}{segment}_sn", f"{pad}{segment}_sp"]
    for segment in ("2a", "2b", "1"):
        pins += [f"{pad}{segment}_{name}" for name in ("u", "d", "sn", "sp")]
    return pins


GATE_PINS = tuple(segment_pins("p") + segment_pins("n"))
PORTS = GATE_PINS + ("txp", "txn", "vddtx", "vss")

# Bench values
#
# Each gate is held at a rail level through the on-resistance of the pre-driver's last gate at
# tt (0.7 kohm um of NMOS, 1.9 kohm um of PMOS). The s15 base gate, the largest finger gate, is
# held through about 175 ohm (an 8 um NMOS 2-stack in tx_predrv_trim), so every finger gate gets
# 200 ohm. The bit gates are held more softly in mission, and a softer hold takes capacitance off
# the inner nodes, so this errs low on return loss. The shunt gates are held off by the last
# inverter of their chain (61.5 um NMOS and 102.5 um PMOS in tx_predrv_trim8, 11 and 19 ohm).
FINGER_GATE_OHM = 200
SHUNT_GATE_OHM = 20

# vddtx is fed through 1 ohm, a generous figure for the module regulator, package and bond wires
# of the pin, and decoupled by 200 pF at the pin. The pull-up current of the high pad returns
# through it in series with the port. Impedances are taken at the vddtx pin, so its DC drop does
# not bias the code search.
SUPPLY_OHM = 1.0
DECAP = 200e-12

# mission levels: each pad through 50 ohm to vdd/2, so a 50 ohm leg puts it at 3/4 or 1/4 vdd
HOLD = drivestate.Load("hold", TARGET_OHM, 0.5)

# the same hold as a 100 ohm differential port, with 200 fF of pad and ESD at each pad
PORT = drivestate.Load("hold", TARGET_OHM, 0.5, ac=True)
REFERENCE_OHM = 2 * TARGET_OHM

START = 10e6
STOP = 1.25e9
POINTS = 125

# txp high and txn low, and the reverse
STATES = {"drive_high": "p", "drive_low": "n"}


class OutstageError(ValueError):
    pass


# Gate levels

def check_code(name, code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise OutstageError(f"{name} code {code!r} is not 0 to 63")


def pad_levels(pad, high, pu, pd):
    """Level (0 or 1, of vdd) of every gate of one pad, pulling up when high, else down.

    Every segment drives and every shunt gate is off.
    """
    levels = {}
    for segment in ("15", "8", "4"):
        levels[f"{pad}{segment}_ub"] = 0 if high else 1
        levels[f"{pad}{segment}_db"] = 0 if high else 1
        for bit in range(6):
            levels[f"{pad}{segment}_u{bit}"] = 0 if high and (pu >> bit) & 1 else 1
            levels[f"{pad}{segment}_d{bit}"] = 1 if not high and (pd >> bit) & 1 else 0
    for segment in ("2a", "2b", "1"):
        levels[f"{pad}{segment}_u"] = 0 if high else 1
        levels[f"{pad}{segment}_d"] = 0 if high else 1
    for segment in ("8", "4", "2a", "2b", "1"):
        levels[f"{pad}{segment}_sn"] = 0
        levels[f"{pad}{segment}_sp"] = 1
    return levels


def gate_levels(high_pad, pu, pd):
    """Level of every gate pin with high_pad ("p" or "n") pulling up and the other pad down."""
    if high_pad not in ("p", "n"):
        raise OutstageError(f"no pad {high_pad!r}")
    check_code("pull-up", pu)
    check_code("pull-down", pd)
    levels = {}
    for pad in ("p", "n"):
        levels.update(pad_levels(pad, pad == high_pad, pu, pd))
    return levels


def alter_lines(vdd, before, after):
    return [f"alter vg_{pin} dc = {vdd * level:.6g}" for pin, level in after.items() if before.get(pin) != level]


# Deck

def subckt_ports(netlist, cell=CELL):
    """Port names of cell in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return tuple(word.lower() for word in words[2:] if "=" not in word)
    raise OutstageError(f"{netlist} holds no {cell} subcircuit")


def circuit(header, netlist, vdd, levels, load):
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", ""]

    # output-stage supply
    lines += ["vvss vss 0 0", f"vsupply supply 0 dc {vdd:.6g}", f"rsupply supply vddtx {SUPPLY_OHM:.6g}",
              f"cdecap vddtx vss {DECAP:.6g}", ""]

    for pin in GATE_PINS:
        ohms = SHUNT_GATE_OHM if pin.endswith(("_sn", "_sp")) else FINGER_GATE_OHM
        lines += [f"vg_{pin} {pin}_src 0 dc {vdd * levels[pin]:.6g}", f"rg_{pin} {pin}_src {pin} {ohms}"]

    lines += ["", f"xout {' '.join(PORTS)} {CELL}", ""]
    return lines + load.lines(vdd)


# Code search

def code_deck(corner, header, netlist, vdd, output):
    """Operating points of every code in both states: txp up and txn down, then the reverse.

    Both buses carry the same code, since a pad never pulls up and down at once.
    """
    control = [f'echo "# state code v(txp) v(txn) v(vddtx) i(vholdp) i(vholdn)" > {output}']
    previous = gate_levels("p", 0, 0)
    for pad in ("p", "n"):
        for code in CODES:
            levels = gate_levels(pad, code, code)
            control += alter_lines(vdd, previous, levels)
            control += ["op", "let pad_p = i(vholdp)", "let pad_n = i(vholdn)",
                        f'echo "{pad} {code} $&v(txp) $&v(txn) $&v(vddtx) $&pad_p $&pad_n" >> {output}']
            previous = levels
    lines = circuit(header, netlist, vdd, gate_levels("p", 0, 0), HOLD)
    return drivestate.deck(f"tx_outstage code search, {corner}", lines, control)


def read_codes(path):
    """Rows of the code search, {(pad, code): (vp, vn, vddtx, ip, in)}, every pad and code present."""
    path = Path(path)
    if not path.exists():
        raise OutstageError(f"{path} was not written")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 7 or words[0] not in ("p", "n"):
                raise ValueError
            key = (words[0], int(words[1]))
            values = tuple(float(word) for word in words[2:])
        except ValueError:
            raise OutstageError(f"{path}: unreadable row {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise OutstageError(f"{path}: non-finite value in {line!r}")
        rows[key] = values
    missing = [f"{pad}{code}" for pad in ("p", "n") for code in CODES if (pad, code) not in rows]
    if missing:
        raise OutstageError(f"{path}: no rows for {', '.join(missing[:8])}")
    return rows


def leg_impedances(row, high_pad):
    """Pull-up impedance of the high pad and pull-down impedance of the other from one row.

    The high pad's current leaves it through its hold source and the low pad's enters it. A
    pad that does not drive against its hold fails.
    """
    vp, vn, vddtx, ip, in_ = row
    if high_pad == "p":
        up, down, up_current, down_current = vp, vn, ip, -in_
    else:
        up, down, up_current, down_current = vn, vp, in_, -ip
    if not (up_current > 0 and down_current > 0):
        raise OutstageError(f"pads at {up:.4g} and {down:.4g} V do not drive against their holds")
    return (vddtx - up) / up_current, down / down_current


def code_tables(rows):
    """Pull-up and pull-down impedance of each code, the mean of both pads.

    Returns ({code: ohm}, {code: ohm}, {code: per-pad ohms}) where the last holds
    (txp pull-up, txn pull-up, txp pull-down, txn pull-down).
    """
    ups, downs, pads = {}, {}, {}
    for code in CODES:
        txp_pu, txn_pd = leg_impedances(rows[("p", code)], "p")
        txn_pu, txp_pd = leg_impedances(rows[("n", code)], "n")
        ups[code] = (txp_pu + txn_pu) / 2
        downs[code] = (txp_pd + txn_pd) / 2
        pads[code] = (txp_pu, txn_pu, txp_pd, txn_pd)
    return ups, downs, pads


def nearest_codes(ups, downs, target=TARGET_OHM):
    """Pull-up and pull-down codes nearest target, ties to the lower code."""
    return drivestate.nearest(ups, target), drivestate.nearest(downs, target)


def search(corner, folder, header, netlist, vdd):
    folder = Path(folder)
    output = "codes.txt"
    (folder / output).unlink(missing_ok=True)
    spice.run(code_deck(corner, header, netlist, vdd, output), folder, "codes")
    ups, downs, pads = code_tables(read_codes(folder / output))
    pu, pd = nearest_codes(ups, downs)
    txp_pu, txn_pu, _, _ = pads[pu]
    _, _, txp_pd, txn_pd = pads[pd]
    return {"pu_code": pu, "pd_code": pd, "pu_ohm": ups[pu], "pd_ohm": downs[pd],
            "pu_txp_ohm": txp_pu, "pu_txn_ohm": txn_pu, "pd_txp_ohm": txp_pd, "pd_txn_ohm": txn_pd,
            "pu_at_end": int(pu in (CODES[0], CODES[-1])), "pd_at_end": int(pd in (CODES[0], CODES[-1]))}


# Return loss

def sdd11(vdiff):
    """SDD11 from the differential pad voltage under a 1 V source behind the reference port.

    The port's own impedance is the reference, so SDD11 = 2 * vdiff - 1.
    """
    return 2 * np.asarray(vdiff, dtype=complex) - 1


def reflection(frequency, vdiff, stop=STOP):
    """SDD11 over a sweep that rises to stop, every point finite."""
    frequency = np.asarray(frequency, dtype=float)
    vdiff = np.asarray(vdiff, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != vdiff.shape:
        raise OutstageError("frequency and voltage must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vdiff))):
        raise OutstageError("non-finite point")
    if np.any(np.diff(frequency) <= 0):
        raise OutstageError("frequency does not rise")
    if frequency[-1] < stop * (1 - 1e-9):
        raise OutstageError(f"sweep ends at {frequency[-1]:.4g} Hz, short of {stop:.4g} Hz")
    return sdd11(vdiff)


def return_loss(frequency, vdiff, stop=STOP):
    """Least return loss up to stop in positive dB, and its frequency. A perfect match reads inf."""
    s11 = reflection(frequency, vdiff, stop)
    keep = np.asarray(frequency) <= stop * (1 + 1e-9)
    magnitude = np.abs(s11[keep])
    if np.any(magnitude >= 1):
        raise OutstageError("reflection of 1 or more: the port sees no passive load")
    worst = int(np.argmax(magnitude))
    with np.errstate(divide="ignore"):
        loss = float(-20 * np.log10(magnitude[worst]))
    return loss, float(np.asarray(frequency)[keep][worst])


def worst_state(losses):
    """The state with the least return loss, from {state: (dB, Hz)}."""
    if not losses:
        raise OutstageError("no state measured")
    return min(losses, key=lambda name: losses[name][0])


def impedance(vdiff):
    """Differential impedance into the pads from one point of the port run."""
    s11 = complex(sdd11(vdiff))
    if s11 == 1:
        raise OutstageError("open pads")
    return REFERENCE_OHM * (1 + s11) / (1 - s11)


def read_ac(path):
    """Frequency and complex differential pad voltage from a wrdata file of re and im of vdiff."""
    try:
        data = wave.load(path)
    except wave.WaveformError as error:
        raise OutstageError(str(error)) from None
    for column in ("frequency", "re(vdiff)", "im(vdiff)"):
        if column not in data:
            raise OutstageError(f"{path} lacks {column}")
    return data["frequency"], data["re(vdiff)"] + 1j * data["im(vdiff)"]


def ac_deck(corner, header, netlist, vdd, pu, pd):
    names = list(STATES)
    control = ["set wr_singlescale", "set wr_vecnames"]
    previous = gate_levels(STATES[names[0]], pu, pd)
    for name in names:
        levels = gate_levels(STATES[name], pu, pd)
        control += alter_lines(vdd, previous, levels)
        control += [f"ac lin {POINTS} {START:.6g} {STOP:.6g}", "let vdiff = v(txp) - v(txn)",
                    f"wrdata ac_{name}.txt re(vdiff) im(vdiff)"]
        previous = levels
    lines = circuit(header, netlist, vdd, gate_levels(STATES[names[0]], pu, pd), PORT)
    return drivestate.deck(f"tx_outstage return loss, {corner}, codes {pu} and {pd}", lines, control)


def losses(corner, folder, header, netlist, vdd, pu, pd):
    folder = Path(folder)
    for name in STATES:
        (folder / f"ac_{name}.txt").unlink(missing_ok=True)
    spice.run(ac_deck(corner, header, netlist, vdd, pu, pd), folder, "rloss")
    result, measured = {}, {}
    for name in STATES:
        frequency, vdiff = read_ac(folder / f"ac_{name}.txt")
        measured[name] = return_loss(frequency, vdiff)
        result[f"{name}_db"] = measured[name][0]
        result[f"{name}_zdiff_ohm"] = abs(impedance(vdiff[0]))
    worst = worst_state(measured)
    result["return_loss_db"] = measured[worst][0]
    result["worst_frequency_ghz"] = measured[worst][1] / 1e9
    return result, worst


# Run

def run(corner, folder, temp=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_at(corner, folder, temp)
    netlist = spice.netlist_file([CELL], folder)
    ports = subckt_ports(netlist)
    if ports != PORTS:
        raise OutstageError(f"{netlist}: {CELL} ports differ from the bench's")
    vdd = drivestate.supply(corner)
    codes = search(corner, folder, header, netlist, vdd)
    result, worst = losses(corner, folder, header, netlist, vdd, codes["pu_code"], codes["pd_code"])
    return dict(codes, **result), worst, header


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="temperature (default the corner's)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/outstage/CORNER)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if folder is None:
        folder = spice.BUILD / "outstage" / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C")
    try:
        result, worst, header = run(args.corner, folder, args.temp)
        temp = spice.header_temp(header)
    except drivestate.BENCH_ERRORS as error:
        print(f"outstage: {error}", file=sys.stderr)
        return 1
    source = os.environ.get("SIGNOFF_NETLIST") or spice.cell_netlist(CELL)
    print(f"outstage {args.corner} at {temp} C, {CELL} from {source}, worst state {worst}")
    drivestate.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
