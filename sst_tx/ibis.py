"""IBIS file of the sst_tx buffer, from tx_driver's transistor runs at tt, slow and fast."""

import argparse
import datetime
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sst_tx import drivestate, lines as segment_lines, spice, wave, zqsearch

ROOT = spice.ROOT
REPLICA_TABLES = ROOT / "tests" / "cases"

# IBIS columns in their order: typical, then the weak and the strong corner
COLUMNS = ("tt", "slow", "fast")

# IBIS limits
MAX_POINTS = 100
MAX_LINE = 80
MAX_PIN_NAME = 5
THIN_TOLERANCE = 1e-6

COMPONENT = "sst_tx"
MODEL = "sst_tx"
EXECUTABLE = "Linux_gcc_64"
AMI_LIBRARY = "sst_tx_ami.so"
AMI_PARAMETERS = "sst_tx.ami"
IBIS_VERSION = "7.1"

# pin name (at most five characters), signal, model
PINS = (("txp", "txp", MODEL), ("txn", "txn", MODEL), ("vddtx", "vddtx", "POWER"),
        ("vdd", "vdd", "POWER"), ("vdseg", "vdd_seg", "POWER"), ("vss", "vss", "GND"))

# I-V sweep of txp, with txn held through HOLD_OHM to vdd/2
SWEEP_STEP = 0.03
HOLD_OHM = drivestate.HOLD_OHM
AC_FREQUENCY = 1.25e9

# V-t run: the four edges into the fixture, each SPACING after the one before, with the
# fixture level stepped from 0 to vdd between the second and the third
UI = 400e-12
R_FIXTURE = 50.0
LEAD = 0.3e-9
SPACING = 2.2e-9
FIXTURE_SETTLE = 0.5e-9
TABLE_TIME = 2.1e-9
MAX_STEP = 20e-12
EDGES = (("rising", 0.0), ("falling", 0.0), ("rising", 1.0), ("falling", 1.0))

# checks on each V-t table, as fractions of the corner's vdd
SETTLE_SHARE = 0.2
SETTLE_LIMIT = 0.005
END_TOLERANCE = 0.02

# a committed file against a fresh V-t run: each ramp's dV and dt, and each V-t column
RAMP_TOLERANCE = 0.01
WAVEFORM_TOLERANCE = 0.005


class IbisError(RuntimeError):
    pass


@dataclass(frozen=True)
class PadLoad:
    """txp on the sweep source (sweep) or through R_FIXTURE to the fixture source (fixture).

    txn is held through HOLD_OHM to vdd/2 in both, and both pads carry their pad capacitance.
    """
    kind: str
    fixture: str = "dc 0"
    pad_cap: float = drivestate.PAD_CAP

    def lines(self, vdd):
        lines = [f"cpadp txp 0 {self.pad_cap:.4g}", f"cpadn txn 0 {self.pad_cap:.4g}",
                 f"vholdn holdn 0 dc {vdd / 2:.6g}", f"rholdn txn holdn {HOLD_OHM:.6g}"]
        if self.kind == "sweep":
            return lines + ["vpad txp 0 dc 0 ac 1"]
        if self.kind == "fixture":
            return lines + [f"vfix fixture 0 {self.fixture}", f"rfix txp fixture {R_FIXTURE:.6g}"]
        raise IbisError(f"unknown pad load {self.kind!r}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def source_name():
    if os.environ.get("SIGNOFF_NETLIST"):
        return "signoff netlist"
    if spice.use_drawn():
        return "schematic with the extracted output stage"
    return "schematic"


def corner_setup(corner, folder):
    """drivestate's setup of a run, which must be at the corner's own supply."""
    setup = drivestate.setup(corner, folder)
    vdd = float(spice.corners()[corner]["vdd"])
    if not math.isclose(setup.vdd, vdd):
        raise IbisError(f"{corner} runs at {setup.vdd:g} V, not at the corner's {vdd:g} V")
    return setup


# Calibrated codes

def calibrated_codes(corner, folder):
    """The codes that zqcal finds in Icarus on the corner's committed replica table."""
    table = REPLICA_TABLES / f"replica_{corner}.txt"
    found = zqsearch.find_codes(table, folder)
    if found["fail"]:
        raise IbisError(f"zqcal failed on {table.name} (pu {found['pu']}, pd {found['pd']})")
    return {"pu": found["pu"], "pd": found["pd"]}


# I-V and admittance run

def sweep_range(vdd, vmax, step=SWEEP_STEP):
    """Start and stop of a sweep that covers both tables.

    The pull-down table needs the pad from -vmax to 2 vmax, and the pull-up table the same
    span below the corner's vdd.
    """
    low = min(-vmax, vdd - 2 * vmax)
    high = max(2 * vmax, vdd + vmax)
    return step * math.floor(low / step + 1e-9), step * math.ceil(high / step - 1e-9)


def iv_run(corner, folder, codes, vmax):
    """Pad current of txp held high and held low over the sweep, and its admittance at vdd/2.

    Returns ({"high": (v, i), "low": (v, i)}, {"high": farad, "low": farad}) with the
    current into the pin.
    """
    folder = Path(folder)
    setup = corner_setup(corner, folder)
    vdd = setup.vdd
    start, stop = sweep_range(vdd, vmax)
    states = {"high": drivestate.State(1, 1, 0, codes["pu"], codes["pd"]),
              "low": drivestate.State(0, 0, 0, codes["pu"], codes["pd"])}
    lines = [f"* tx_driver pad I-V and admittance, {corner}"]
    lines += drivestate.circuit(setup, states["high"], PadLoad("sweep"))

    # Source stepping finds tx_driver's operating point in about 9 s, where gmin stepping
    # takes over 20 s (see the step run of benches/lane.py).
    control = [".option gminsteps=0 noopiter", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames"]
    previous = states["high"]
    for label, state in states.items():
        for name in (f"iv_{label}.txt", f"ac_{label}.txt"):
            (folder / name).unlink(missing_ok=True)
        control += drivestate.alter_lines(setup, previous, state)
        control += [f"dc vpad {start:.6g} {stop:.6g} {SWEEP_STEP:.6g}", f"wrdata iv_{label}.txt i(vpad)",
                    f"alter vpad dc = {vdd / 2:.6g}",
                    f"ac lin 3 {AC_FREQUENCY / 2:.6g} {1.5 * AC_FREQUENCY:.6g}",
                    "let y_re = real(i(vpad))", "let y_im = imag(i(vpad))",
                    f"wrdata ac_{label}.txt y_re y_im"]
        previous = state
    spice.run("\n".join(lines + [""] + control + [".endc", ".end"]) + "\n", folder, "iv")
    sweeps = {label: pin_current(wave.load(folder / f"iv_{label}.txt")) for label in states}
    capacitances = {label: capacitance(wave.load(folder / f"ac_{label}.txt"), AC_FREQUENCY) for label in states}
    return sweeps, capacitances


def pin_current(data):
    """(pad voltage, current into the pin) of a sweep of vpad, from its wrdata record."""
    for key in ("v-sweep", "i(vpad)"):
        if key not in data:
            raise IbisError(f"the sweep record holds no {key}")
    voltage = np.asarray(data["v-sweep"], dtype=float)
    if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise IbisError("the sweep voltage does not rise point by point")

    # ngspice gives a source's current flowing into its positive node, which is out of the pin
    return voltage, -np.asarray(data["i(vpad)"], dtype=float)


def capacitance(data, frequency):
    """Pad capacitance at one frequency from the .ac record of vpad (1 V AC)."""
    for key in ("frequency", "y_re", "y_im"):
        if key not in data:
            raise IbisError(f"the .ac record holds no {key}")
    rows = np.flatnonzero(np.isclose(data["frequency"], frequency, rtol=1e-6, atol=0))
    if rows.size != 1:
        raise IbisError(f"the .ac record holds no single point at {frequency:.4g} Hz")
    susceptance = -float(data["y_im"][rows[0]])
    farad = susceptance / (2 * math.pi * frequency)
    if not farad > 0:
        raise IbisError(f"pad susceptance {susceptance:.4g} S is not capacitive")
    return farad


def iv_tables(sweeps, vdds, step=SWEEP_STEP):
    """[Pulldown] and [Pullup] rows from the sweeps of each corner, in COLUMNS order.

    sweeps maps a corner to {"high": (v, i), "low": (v, i)} with the current into the pin.
    Both tables run from -vmax to 2 vmax, vmax being the highest vdd. The pull-down is
    tabulated against the pad voltage and the pull-up against the corner's vdd less the
    pad voltage. Returns {"pulldown": (voltage, [columns]), "pullup": (voltage, [columns])}.
    """
    missing = [corner for corner in COLUMNS if corner not in sweeps or corner not in vdds]
    if missing:
        raise IbisError(f"no sweep or vdd at {', '.join(missing)}")
    vmax = max(vdds[corner] for corner in COLUMNS)
    count = int(round(3 * vmax / step)) + 1
    grid = np.linspace(-vmax, 2 * vmax, count)
    tables = {"pulldown": (grid, []), "pullup": (grid, [])}
    for corner in COLUMNS:
        for table, state, pad in (("pulldown", "low", grid), ("pullup", "high", vdds[corner] - grid)):
            voltage, current = sweeps[corner][state]
            if pad.min() < voltage[0] - 1e-9 or pad.max() > voltage[-1] + 1e-9:
                raise IbisError(f"{corner} {state} sweep of {voltage[0]:.3f} to {voltage[-1]:.3f} V "
                                f"does not cover the {table} table")
            tables[table][1].append(np.interp(pad, voltage, current))
    return tables


def thin(x, columns, limit=MAX_POINTS):
    """Indices of at most limit rows of a table, its first and last kept.

    Rows are added one at a time where linear interpolation between the kept rows is worst,
    in any column, relative to that column's span, until none is off by more than
    THIN_TOLERANCE of its span.
    """
    x = np.asarray(x, dtype=float)
    columns = np.atleast_2d(np.asarray(columns, dtype=float))
    if x.ndim != 1 or x.size < 2 or columns.shape[1] != x.size:
        raise IbisError("a table needs two or more rows and a value in every column")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(columns))):
        raise IbisError("a table holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise IbisError("a table's first column does not rise row by row")
    if limit < 2:
        raise IbisError(f"a table of at most {limit} rows has no room for its ends")
    span = np.ptp(columns, axis=1)
    span[span == 0] = 1.0
    kept = np.zeros(x.size, dtype=bool)
    kept[[0, -1]] = True
    while kept.sum() < min(limit, x.size):
        rows = np.flatnonzero(kept)
        error = np.max([np.abs(np.interp(x, x[rows], column[rows]) - column) / scale
                        for column, scale in zip(columns, span)], axis=0)
        worst = int(np.argmax(error))
        if error[worst] <= THIN_TOLERANCE:
            break
        kept[worst] = True
    return np.flatnonzero(kept)


def ground_curve(tables, table, column, vdd):
    """(pad voltage rising, current into the pin) of one column of a written I-V table."""
    voltage, columns = tables[table]
    current = np.asarray(columns[column], dtype=float)
    if table == "pulldown":
        return np.asarray(voltage, dtype=float), current
    if table == "pullup":
        return (vdd - np.asarray(voltage, dtype=float))[::-1], current[::-1]
    raise IbisError(f"no I-V table {table!r}")


def fixture_level(voltage, current, ohms, level):
    """Pad voltage at which the pin current, into the pin, equals the fixture's current into it.

    The curve is taken as linear between its rows, as an IBIS simulator reads it.
    """
    voltage = np.asarray(voltage, dtype=float)
    mismatch = np.asarray(current, dtype=float) - (level - voltage) / ohms
    if voltage.size < 2 or mismatch.shape != voltage.shape or not np.all(np.isfinite(mismatch)):
        raise IbisError("an I-V curve needs two or more finite rows")
    signs = np.sign(mismatch)
    if signs[0] == 0:
        return float(voltage[0])
    change = np.flatnonzero(signs[1:] != signs[0])
    if change.size == 0:
        raise IbisError(f"the I-V curve does not meet {ohms:g} ohm to {level:.4g} V within "
                        f"{voltage[0]:.3f} to {voltage[-1]:.3f} V")
    k = int(change[0])
    v0, v1, m0, m1 = voltage[k], voltage[k + 1], mismatch[k], mismatch[k + 1]
    return float(v0 - m0 * (v1 - v0) / (m1 - m0))


# V-t run

def vt_schedule():
    """Time of each data edge at the source, in EDGES order, the fixture step and the end of the run."""
    first = LEAD
    second = first + SPACING
    step = second + SPACING
    third = step + FIXTURE_SETTLE
    fourth = third + SPACING
    return [first, second, third, fourth], step, fourth + SPACING


def line_sources(edges, vdd, edge=drivestate.DATA_EDGE):
    """PWL of every segment and class line for data that starts low and toggles at each edge.

    Each edge starts a transition bit one UI long, and the bits after it repeat it up to the next edge.
    """
    if any(later - earlier <= UI for earlier, later in zip(edges, edges[1:])):
        raise IbisError("V-t edges must be more than one UI apart")
    # (time, bit, previous bit, the bit before it) wherever a line can change
    spans = []
    bit = 0
    for index, at in enumerate(edges):
        spans += [(at, 1 - bit, bit, bit), (at + UI, 1 - bit, 1 - bit, bit)]
        if index + 1 == len(edges) or edges[index + 1] > at + 2 * UI:
            spans.append((at + 2 * UI, 1 - bit, 1 - bit, 1 - bit))
        bit = 1 - bit

    def line_levels(bit, previous, before):
        return {**segment_lines.levels(bit, previous), **segment_lines.class_levels(bit, previous, before)}

    start = line_levels(0, 0, 0)
    sources = {}
    for name in segment_lines.DRIVER_LINES:
        level = start[name]
        points = [(0.0, vdd * level)]
        for at, bit, previous, before in spans:
            new = line_levels(bit, previous, before)[name]
            if new != level:
                points += [(at - edge / 2, vdd * level), (at + edge / 2, vdd * new)]
                level = new
        sources[name] = drivestate.pwl(points)
    return sources


def vt_run(corner, folder, codes):
    """txp into R_FIXTURE while the segment lines take it up and down, first to 0 V and then to vdd.

    Returns the time and v(txp) records, the source edge times and vdd.
    """
    folder = Path(folder)
    setup = corner_setup(corner, folder)
    vdd = setup.vdd
    edges, step, stop = vt_schedule()
    fixture = drivestate.pwl([(0.0, 0.0), (step - drivestate.PIN_EDGE / 2, 0.0),
                              (step + drivestate.PIN_EDGE / 2, vdd)])
    state = drivestate.State(0, 0, 0, codes["pu"], codes["pd"])
    deck = [f"* tx_driver edges into {R_FIXTURE:g} ohm, {corner}"]
    deck += drivestate.circuit(setup, state, PadLoad("fixture", fixture), sources=line_sources(edges, vdd))
    output = folder / "vt.txt"
    output.unlink(missing_ok=True)
    control = [".option gminsteps=0 noopiter", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g}", f"wrdata {output.name} v(txp) v(data)"]
    spice.run("\n".join(deck + [""] + control + [".endc", ".end"]) + "\n", folder, "vt")
    data = wave.load(output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise IbisError(f"{corner}: the V-t run ended at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    toggles = wave.crossings(data["time"], data["v(data)"], vdd / 2)
    if toggles.size != len(edges):
        raise IbisError(f"{corner}: data crosses vdd/2 {toggles.size} times in the V-t run, not {len(edges)}")
    return data["time"], data["v(txp)"], edges, vdd


def window(time, value, start, length=TABLE_TIME):
    """The record from start for length, on its own time from start, both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape:
        raise IbisError("a waveform needs equal time and value records of two or more points")
    if start < time[0] or start + length > time[-1]:
        raise IbisError(f"window {start:.4g} to {start + length:.4g} s lies outside the record")
    inside = (time > start) & (time < start + length)
    at = np.concatenate([[start], time[inside], [start + length]])
    return at - start, np.interp(at, time, value)


def edge_windows(record):
    """The table window of each edge of a corner's V-t record, in EDGES order."""
    time, value, edges, _ = record
    if len(edges) != len(EDGES):
        raise IbisError(f"{len(edges)} edges in the V-t record, not {len(EDGES)}")
    return [window(time, value, at) for at in edges]


def edge_ramps(windows):
    """{edge: (dV, dt)} of the edges into the fixture at the opposite rail, as [Ramp] gives them."""
    return {edge: ramp(t, v, edge == "rising") for (edge, fixture), (t, v) in zip(EDGES, windows)
            if (edge == "rising") == (fixture == 0.0)}


def settled(time, value, vdd):
    """Fails unless the waveform moves less than SETTLE_LIMIT of vdd over its last SETTLE_SHARE."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tail = value[time >= time[-1] - SETTLE_SHARE * (time[-1] - time[0])]
    movement = float(np.max(np.abs(tail - value[-1])))
    if movement > SETTLE_LIMIT * vdd:
        raise IbisError(f"the pad still moves {movement * 1e3:.2f} mV over the last "
                        f"{SETTLE_SHARE:.0%} of its table, not settled")


def ramp(time, value, rising):
    """(dV, dt) of the 20 to 80% part of an edge that starts and ends at its table's end levels."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or value.shape != time.shape or not np.all(np.isfinite(value)):
        raise IbisError("an edge needs equal, finite time and value records of three or more points")
    start, end = float(value[0]), float(value[-1])
    if end == start or (end > start) != bool(rising):
        raise IbisError(f"a {'rising' if rising else 'falling'} edge from {start:.4g} to {end:.4g} V")
    try:
        dt = wave.edge_time(time, value, min(start, end), max(start, end), time[0])
    except wave.WaveformError as error:
        raise IbisError(f"edge: {error}") from None
    return 0.6 * abs(end - start), float(dt)


def waveform_table(records, limit=MAX_POINTS):
    """(time, [columns]) of one V-t table from the (time, value) window of each column.

    The columns are brought onto the union of their time points and then thinned.
    """
    if len(records) != len(COLUMNS):
        raise IbisError(f"{len(records)} waveform columns, not {len(COLUMNS)}")
    lengths = {round(float(time[-1]), 15) for time, _ in records}
    if len(lengths) != 1:
        raise IbisError("the waveform columns are of unequal length")
    time = np.unique(np.concatenate([np.asarray(t, dtype=float) for t, _ in records]))
    columns = [np.interp(time, t, v) for t, v in records]
    rows = thin(time, columns, limit)
    return time[rows], [column[rows] for column in columns]


def check_ends(label, corner, values, levels, vdd, tolerance=END_TOLERANCE):
    """Fails unless a table's first and last values are within tolerance of vdd of the I-V levels."""
    for end, value, level in (("first", values[0], levels[0]), ("last", values[-1], levels[1])):
        if not abs(value - level) <= tolerance * vdd:
            raise IbisError(f"{label} at {corner}: {end} point {value:.4f} V, but the I-V tables give "
                            f"{level:.4f} V into the fixture")


def spread(values):
    """(typ, min, max) of a parameter whose min and max columns hold its smallest and largest values."""
    typical = values[COLUMNS[0]]
    ordered = sorted(values[corner] for corner in COLUMNS)
    return typical, ordered[0], ordered[-1]


# File

def number(value):
    return f"{value:.4e}"


def check_lines(text):
    """Fails on a line longer than MAX_LINE or on a tab."""
    for index, line in enumerate(text.splitlines(), 1):
        if len(line) > MAX_LINE or "\t" in line:
            raise IbisError(f"line {index} is longer than {MAX_LINE} characters or holds a tab: {line!r}")
    return text


def table_rows(first, columns, header):
    rows = [f"| {header[0]:<11}" + "".join(f"{name:>13}" for name in header[1:])]
    for index, x in enumerate(first):
        rows.append(f"{number(x):>13}" + "".join(f"{number(column[index]):>13}" for column in columns))
    return rows


def ibis_text(file_name, figures, date):
    """The .ibs text from the figures of every corner.

    figures holds vdd, temp, codes, capacitance, iv (the thinned tables), waveforms
    ({(edge, fixture): (time, columns)}) and ramps ({edge: {corner: (dv, dt)}}).
    """
    vdd = {corner: figures["vdd"][corner] for corner in COLUMNS}
    codes = figures["codes"]
    capacitance = {corner: (figures["capacitance"][corner]["high"] + figures["capacitance"][corner]["low"]) / 2
                   for corner in COLUMNS}
    lines = [
        f"| {file_name}, written by sst_tx/ibis.py (make ibis). Do not edit it by hand.",
        "| Runs: tx_driver in ngspice at tt, slow and fast, de-emphasis setting 0",
        f"| Netlist: {source_name()}",
        "| Codes: those zqcal finds on the committed replica table of each corner",
    ]
    for corner in COLUMNS:
        lines.append(f"|   {corner:<5} {vdd[corner]:.2f} V {figures['temp'][corner]:>4g} C  "
                     f"pu {codes[corner]['pu']:>2}  pd {codes[corner]['pd']:>2}")
    lines += [
        "| The AMI model applies the de-emphasis taps, so this is the full-swing buffer.",
        "|",
        f"[IBIS Ver]      {IBIS_VERSION}",
        f"[File Name]     {file_name}",
        "| Revision 1.x: data from simulation only, not yet correlated with silicon",
        "[File Rev]      1.0",
        f"[Date]          {date}",
        "[Source]        Transistor-level ngspice runs of tx_driver in IHP SG13G2",
        "[Notes]         txp and txn are the two pads of one differential driver.",
        "Each pad is described by the same single-ended model, and the other pad is",
        "held through 50 ohm to vdd/2 while a pad is characterized.",
        "|",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  kotsel",
        "| The package and the flex are part of the project's channel model.",
        "[Package]",
        "| variable       typ        min        max",
        "R_pkg            0          0          0",
        "L_pkg            0          0          0",
        "C_pkg            0          0          0",
        "|",
        "| A pin name has at most five characters, so vdd_seg is pin vdseg.",
        "[Pin]  signal_name  model_name",
    ]
    for pin, signal, model in PINS:
        if len(pin) > MAX_PIN_NAME:
            raise IbisError(f"pin name {pin} is longer than {MAX_PIN_NAME} characters")
        lines.append(f"{pin:<7}{signal:<13}{model}")
    lines += [
        "|",
        "| vdiff is a receiver threshold, so it does not apply to this output.",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "txp         txn      NA     0ns         NA          NA",
        "|",
        f"[Model]         {MODEL}",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        "| C_comp is the pad's susceptance at 1.25 GHz from an .ac run, txp held at",
        "| vdd/2 by a source, averaged over the high and the low state. It holds",
        "| the 200 fF of the pad. Its min and max are the smallest and largest of:",
    ]
    for corner in COLUMNS:
        high, low = (figures["capacitance"][corner][state] for state in ("high", "low"))
        lines.append(f"|   {corner:<5} high {high * 1e15:6.1f} fF  low {low * 1e15:6.1f} fF  "
                     f"mean {capacitance[corner] * 1e15:6.1f} fF")
    typical, smallest, largest = spread(capacitance)
    lines += [
        "| variable       typ        min        max",
        f"C_comp          {typical * 1e12:.4f}p    {smallest * 1e12:.4f}p    {largest * 1e12:.4f}p",
        "|",
        "[Voltage Range]     " + "  ".join(f"{vdd[corner]:.2f}" for corner in COLUMNS),
        "[Temperature Range] " + "  ".join(f"{figures['temp'][corner]:g}" for corner in COLUMNS),
        "|",
        "| Each I-V table holds the whole pad current of its state, into the pin,",
        "| from a DC sweep of txp. The ESD clamps are not modelled, because they",
        "| are not simulated in this project, so there are no clamp tables.",
        "|",
        "[Pulldown]",
    ]
    voltage, columns = figures["iv"]["pulldown"]
    lines += table_rows(voltage, columns, ("voltage", "I(typ)", "I(min)", "I(max)"))
    lines += ["|", "| [Pullup] voltage is Vcc - Vpad, each column against its own Vcc", "[Pullup]"]
    voltage, columns = figures["iv"]["pullup"]
    lines += table_rows(voltage, columns, ("voltage", "I(typ)", "I(min)", "I(max)"))

    # ramps
    lines += ["|", f"| 20 to 80% of the edges into {R_FIXTURE:g} ohm to the opposite rail", "[Ramp]",
              "| variable       typ              min              max"]
    for edge, name in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        values = [figures["ramps"][edge][corner] for corner in COLUMNS]
        lines.append(f"{name:<9}" + "".join(f"{dv:>8.4f}/{dt * 1e12:.2f}p" for dv, dt in values))
    lines.append(f"R_load = {R_FIXTURE:g}")

    # waveforms
    for edge, fixture in EDGES:
        keyword = "[Rising Waveform]" if edge == "rising" else "[Falling Waveform]"
        time, columns = figures["waveforms"][(edge, fixture)]
        lines += ["|", keyword, f"R_fixture = {R_FIXTURE:g}",
                  f"V_fixture = {fixture * vdd[COLUMNS[0]]:.2f}",
                  f"V_fixture_min = {fixture * vdd[COLUMNS[1]]:.2f}",
                  f"V_fixture_max = {fixture * vdd[COLUMNS[2]]:.2f}"]
        lines += table_rows(time, columns, ("time", "V(typ)", "V(min)", "V(max)"))

    lines += [
        "|",
        "[Algorithmic Model]",
        f"Executable {EXECUTABLE} {AMI_LIBRARY} {AMI_PARAMETERS}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return check_lines("\n".join(lines) + "\n")


# Committed file against the circuit

UNITS = {"": 1.0, "p": 1e-12, "n": 1e-9}


def quantity(word):
    """A number of the file, with an optional p or n suffix."""
    unit = word[-1] if word[-1:] in ("p", "n") else ""
    try:
        value = float(word[:-1] if unit else word)
    except ValueError:
        raise IbisError(f"{word!r} is not a number") from None
    if not math.isfinite(value):
        raise IbisError(f"{word!r} is not finite")
    return value * UNITS[unit]


def read_edges(text):
    """Ramps and V-t tables of an .ibs text as ibis_text writes them.

    Returns {"ramps": {edge: {corner: (dv, dt)}}, "waveforms": {(edge, fixture): (time,
    {corner: values})}}, the fixture as a fraction of each column's vdd.
    """
    vdd = None
    ramps = {}
    tables = {}
    keyword = None
    current = None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("|"):
            continue
        if line.startswith("["):
            keyword = line.split("]")[0] + "]"
            current = None
            if keyword == "[Voltage Range]":
                if len(words) != 2 + len(COLUMNS):
                    raise IbisError(f"line {index}: [Voltage Range] needs three columns")
                vdd = dict(zip(COLUMNS, (quantity(word) for word in words[2:])))
            elif keyword in ("[Rising Waveform]", "[Falling Waveform]"):
                current = {"edge": "rising" if keyword.startswith("[Rising") else "falling",
                           "fixture": {}, "rows": []}
                tables.setdefault(current["edge"], []).append(current)
            continue
        if keyword == "[Ramp]":
            if words[0] in ("dV/dt_r", "dV/dt_f"):
                edge = "rising" if words[0] == "dV/dt_r" else "falling"
                if edge in ramps or len(words) != 4:
                    raise IbisError(f"line {index}: a repeated ramp or one without three columns")
                pairs = [word.split("/") for word in words[1:]]
                if any(len(pair) != 2 for pair in pairs):
                    raise IbisError(f"line {index}: a ramp is dV/dt")
                ramps[edge] = {corner: (quantity(dv), quantity(dt)) for corner, (dv, dt) in zip(COLUMNS, pairs)}
            elif not line.startswith("R_load"):
                raise IbisError(f"line {index}: {line.strip()!r} in [Ramp]")
        elif current is not None:
            if "=" in line:
                name, _, value = line.partition("=")
                current["fixture"][name.strip()] = quantity(value.strip())
            elif len(words) == 1 + len(COLUMNS):
                current["rows"].append([quantity(word) for word in words])
            else:
                raise IbisError(f"line {index}: {line.strip()!r} is not a row of time and three columns")

    if vdd is None:
        raise IbisError("the file holds no [Voltage Range]")
    missing = [edge for edge in ("rising", "falling") if edge not in ramps]
    if missing:
        raise IbisError(f"the file holds no {' or '.join(missing)} ramp")
    waveforms = {}
    names = dict(zip(COLUMNS, ("V_fixture", "V_fixture_min", "V_fixture_max")))
    for edge, found in tables.items():
        for table in found:
            if any(name not in table["fixture"] for name in (*names.values(), "R_fixture")):
                raise IbisError(f"a {edge} waveform without R_fixture, V_fixture, V_fixture_min "
                                "and V_fixture_max")
            if table["fixture"]["R_fixture"] != R_FIXTURE:
                raise IbisError(f"a {edge} waveform into {table['fixture']['R_fixture']:g} ohm, "
                                f"not {R_FIXTURE:g} ohm")
            share = {table["fixture"][names[corner]] / vdd[corner] for corner in COLUMNS}
            fixture = next((level for level in (0.0, 1.0) if all(abs(x - level) < 0.01 for x in share)), None)
            if fixture is None or (edge, fixture) in waveforms:
                raise IbisError(f"a {edge} waveform with its fixture at {sorted(share)} of vdd")
            rows = np.asarray(table["rows"], dtype=float)
            if rows.shape[0] < 2 or np.any(np.diff(rows[:, 0]) <= 0):
                raise IbisError(f"the {edge} waveform to {fixture:g} vdd has no rising time column")
            waveforms[(edge, fixture)] = (rows[:, 0], dict(zip(COLUMNS, rows[:, 1:].T)))
    missing = [f"{edge} to {fixture:g} vdd" for edge, fixture in EDGES if (edge, fixture) not in waveforms]
    if missing:
        raise IbisError(f"the file holds no waveform {', '.join(missing)}")
    return {"ramps": ramps, "waveforms": waveforms}


def edge_differences(committed, corner, windows):
    """How far a corner's columns of a read file lie from the windows of a fresh V-t run.

    Returns {"ramps": {edge: (dV, dt)}} as fractions of the fresh figures, the file's less the
    run's, and {"waveforms": {(edge, fixture): (volt, second)}} with the largest difference
    of the file's column less the run's and where it lies. Both are linear between their
    points, so the largest difference lies on a point of one of them.
    """
    if len(windows) != len(EDGES):
        raise IbisError(f"{len(windows)} edge windows, not {len(EDGES)}")
    differences = {"ramps": {}, "waveforms": {}}
    for edge, (dv, dt) in edge_ramps(windows).items():
        file_dv, file_dt = committed["ramps"][edge][corner]
        differences["ramps"][edge] = (file_dv / dv - 1, file_dt / dt - 1)
    for (edge, fixture), (t, v) in zip(EDGES, windows):
        time, columns = committed["waveforms"][(edge, fixture)]
        if abs(time[0] - t[0]) > 1e-15 or abs(time[-1] - t[-1]) > 1e-15:
            raise IbisError(f"the file's {edge} waveform spans {time[0]:.4g} to {time[-1]:.4g} s, "
                            f"the run's {t[0]:.4g} to {t[-1]:.4g} s")
        at = np.union1d(time, t)
        difference = np.interp(at, time, columns[corner]) - np.interp(at, t, v)
        worst = int(np.argmax(np.abs(difference)))
        differences["waveforms"][(edge, fixture)] = (float(difference[worst]), float(at[worst]))
    return differences


def edge_mismatches(corner, differences, ramp_tolerance=RAMP_TOLERANCE, tolerance=WAVEFORM_TOLERANCE):
    """Each ramp or V-t column of one corner that lies outside its tolerance, as a line of text."""
    lines = []
    for edge, (dv, dt) in differences["ramps"].items():
        if not (abs(dv) <= ramp_tolerance and abs(dt) <= ramp_tolerance):
            lines.append(f"{corner} {edge} ramp: dV {dv:+.2%}, dt {dt:+.2%} against the circuit "
                         f"(at most {ramp_tolerance:.0%})")
    for (edge, fixture), (volt, second) in differences["waveforms"].items():
        if not abs(volt) <= tolerance:
            lines.append(f"{corner} {edge} waveform to {fixture:g} vdd: {volt * 1e3:+.1f} mV at "
                         f"{second * 1e12:.0f} ps against the circuit (at most {tolerance * 1e3:g} mV)")
    return lines


def check_corner(committed, corner, folder):
    """Differences of one corner's ramps and V-t columns of a read file from the circuit now."""
    folder = Path(folder) / corner
    codes = calibrated_codes(corner, folder / "zqsearch")
    record = vt_run(corner, folder / "vt", codes)
    return edge_differences(committed, corner, edge_windows(record))


def print_differences(corner, differences):
    for edge, (dv, dt) in differences["ramps"].items():
        print(f"{corner}.ramp_{edge}_dv_diff_pct = {dv * 100:.3f}")
        print(f"{corner}.ramp_{edge}_dt_diff_pct = {dt * 100:.3f}")
    for (edge, fixture), (volt, _) in differences["waveforms"].items():
        print(f"{corner}.{edge}_fixture_{'vcc' if fixture else 'gnd'}_diff_mv = {volt * 1e3:.3f}")


# Runs

def corner_runs(corner, folder, vmax):
    """Codes, I-V sweeps, pad capacitance and V-t record of one corner."""
    folder = Path(folder) / corner
    codes = calibrated_codes(corner, folder / "zqsearch")
    sweeps, capacitances = iv_run(corner, folder / "iv", codes, vmax)
    print(f"{corner}: I-V run done, {cpu_seconds():.1f} s CPU so far", file=sys.stderr)
    record = vt_run(corner, folder / "vt", codes)
    print(f"{corner}: V-t run done, {cpu_seconds():.1f} s CPU so far", file=sys.stderr)
    return {"codes": codes, "sweeps": sweeps, "capacitance": capacitances, "record": record}


def figures_of(runs, corners):
    """Tables, ramps and checks from the runs of every corner."""
    vdd = {corner: runs[corner]["record"][3] for corner in COLUMNS}
    figures = {"vdd": vdd, "temp": {corner: float(corners[corner]["temp"]) for corner in COLUMNS},
               "codes": {corner: runs[corner]["codes"] for corner in COLUMNS},
               "capacitance": {corner: runs[corner]["capacitance"] for corner in COLUMNS},
               "waveforms": {}, "ramps": {"rising": {}, "falling": {}}, "ends": {}}

    # I-V tables as written, thinned
    tables = iv_tables({corner: runs[corner]["sweeps"] for corner in COLUMNS}, vdd)
    figures["iv"] = {}
    for name, (voltage, columns) in tables.items():
        rows = thin(voltage, columns)
        figures["iv"][name] = (voltage[rows], [column[rows] for column in columns])

    # V-t tables, ends against the I-V levels into the fixture
    windows = {corner: edge_windows(runs[corner]["record"]) for corner in COLUMNS}
    for index, (edge, fixture) in enumerate(EDGES):
        records = []
        for column, corner in enumerate(COLUMNS):
            t, v = windows[corner][index]
            settled(t, v, vdd[corner])
            level = fixture * vdd[corner]
            low = fixture_level(*ground_curve(figures["iv"], "pulldown", column, vdd[corner]), R_FIXTURE, level)
            high = fixture_level(*ground_curve(figures["iv"], "pullup", column, vdd[corner]), R_FIXTURE, level)
            levels = (low, high) if edge == "rising" else (high, low)
            label = f"{edge} waveform to {level:.2f} V"
            check_ends(label, corner, v, levels, vdd[corner])
            figures["ends"][(edge, fixture, corner)] = (float(v[0]), float(v[-1]), levels)
            records.append((t, v))
        figures["waveforms"][(edge, fixture)] = waveform_table(records)
    for corner in COLUMNS:
        for edge, value in edge_ramps(windows[corner]).items():
            figures["ramps"][edge][corner] = value
    return figures


def print_figures(figures, cpu):
    for corner in COLUMNS:
        codes = figures["codes"][corner]
        capacitance = figures["capacitance"][corner]
        print(f"{corner}.pu_code = {codes['pu']}")
        print(f"{corner}.pd_code = {codes['pd']}")
        for state in ("high", "low"):
            print(f"{corner}.c_pad_{state}_ff = {capacitance[state] * 1e15:.2f}")
        print(f"{corner}.c_comp_ff = {(capacitance['high'] + capacitance['low']) / 2 * 1e15:.2f}")
        for edge in ("rising", "falling"):
            dv, dt = figures["ramps"][edge][corner]
            print(f"{corner}.ramp_{edge}_v_per_ns = {dv / dt * 1e-9:.4f}")
            print(f"{corner}.ramp_{edge}_20_80_ps = {dt * 1e12:.2f}")
        for edge, fixture in EDGES:
            first, last, (start, end) = figures["ends"][(edge, fixture, corner)]
            name = f"{corner}.{edge}_fixture_{'vcc' if fixture else 'gnd'}"
            print(f"{name}_first_v = {first:.4f}")
            print(f"{name}_last_v = {last:.4f}")
            print(f"{name}_iv_start_v = {start:.4f}")
            print(f"{name}_iv_end_v = {end:.4f}")
    for name in ("pulldown", "pullup"):
        print(f"{name}_rows = {len(figures['iv'][name][0])}")
    for edge, fixture in EDGES:
        print(f"{edge}_fixture_{'vcc' if fixture else 'gnd'}_rows = {len(figures['waveforms'][(edge, fixture)][0])}")
    print(f"cpu_s = {cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--out", help="the .ibs file to write")
    target.add_argument("--check", help="an .ibs file whose ramps and V-t tables are compared with fresh runs")
    parser.add_argument("--folder", default=str(spice.BUILD / "ibis"), help="run folder")
    parser.add_argument("--workers", type=int, default=1, help="corners run at once")
    args = parser.parse_args(argv)
    if args.check:
        return check_main(Path(args.check), args)
    out = Path(args.out)
    if out.suffix != ".ibs" or out.name != out.name.lower():
        print(f"ibis: {out.name} must be a lower-case .ibs file name", file=sys.stderr)
        return 1

    try:
        corners = spice.corners()
        missing = [corner for corner in COLUMNS if corner not in corners]
        if missing:
            raise IbisError(f"no corners {', '.join(missing)} in {spice.LIMITS.name}")
        vmax = max(float(corners[corner]["vdd"]) for corner in COLUMNS)
        spice.spiceinit_dir()
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            futures = {corner: pool.submit(corner_runs, corner, args.folder, vmax) for corner in COLUMNS}
            runs = {corner: future.result() for corner, future in futures.items()}
        figures = figures_of(runs, corners)
        text = ibis_text(out.name, figures, datetime.date.today().isoformat())
    except drivestate.BENCH_ERRORS as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"ibis: wrote {out}, {source_name()}")
    print_figures(figures, cpu_seconds())
    return 0


def check_main(path, args):
    """Compares the ramps and V-t tables of a file with fresh V-t runs at every corner."""
    try:
        committed = read_edges(path.read_text())
        spice.spiceinit_dir()
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            futures = {corner: pool.submit(check_corner, committed, corner, Path(args.folder) / "check")
                       for corner in COLUMNS}
            differences = {corner: future.result() for corner, future in futures.items()}
    except drivestate.BENCH_ERRORS as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1
    mismatches = []
    for corner in COLUMNS:
        print_differences(corner, differences[corner])
        mismatches += edge_mismatches(corner, differences[corner])
    print(f"cpu_s = {cpu_seconds():.1f}")
    for line in mismatches:
        print(f"ibis: {path.name}: {line}", file=sys.stderr)
    if mismatches:
        return 1
    print(f"ibis: the ramps and V-t tables of {path.name} are those of the {source_name()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
