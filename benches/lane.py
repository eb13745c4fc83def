#!/usr/bin/env python3
"""sst_tx model and lane: block runs and txmodel, then PRBS7 through tx_top, the channel and two aggressors."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import ami, amiparams, balance, bits, calibration, deemph, drivestate, eye, parallel, prbs, spice, txmodel, wave  # noqa: E402
from sst_tx import channel as channel_model  # noqa: E402
from sst_tx import lines as segment_lines  # noqa: E402

if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))
import deemph as deemph_bench  # noqa: E402

UI = 400e-12
CLOCK = 2 * UI
WORD = 8 * UI

# bench sources
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 50e-12
RELEASE = 1.9e-9
PIN_EDGE = 100e-12
SOURCE_OHM = 50
PIN_OHM = 1000
RECEIVER_OHM = 100

# patterns
VICTIM = (7, 0x7F)
AGGRESSORS = ((9, 0x1FF), (11, 0x7FF))
CALIBRATION_SWING = 1.0

# The front run holds one word on the register, 1 1 1 0 1 0 0 0 from bit 0, whose edges
# fall on even and odd UI boundaries alike and whose zero runs are at most three UI long.
FRONT_WORD = 0x17
# tx_ser8's stream flops add 2 UI of latency, so the record runs 28 UI past the word's launch.
FRONT_UI = 28

# driver step run: zeros, STEP_UI ones from STEP_AT, then zeros on every segment line, and
# the pads settle into the channel after each edge. At slow a shunting setting reaches its
# non-transition level only about 4 UI after the data line, so 6 UI left the falling edge no
# settled start.
STEP_AT = 300e-12
STEP_UI = 8

# The delay run at the lane's own setting ends DELAY_UI after the data line rises, about
# 0.6 ns after the pads cross at the slow corner.
DELAY_UI = 4

# Used when the model is not asked for a phase: aggressor edges half a UI after the victim's
AGGRESSOR_PHASE = 0.5
AGGRESSOR_PHASES = tuple(np.arange(16) / 16)

# run lengths in UI
LATENCY_WINDOW = 3
COMPARE_BITS = 140
MAX_STEP = 20e-12

# The lane deck releases reset this much earlier than the front run, a whole number of ckin
# periods, so that its clocks and words run exactly that much earlier.
LANE_LEAD = 2 * CLOCK

# channel sweep for the model: 100 MHz steps to 40 GHz
SWEEP_POINTS = 401
SWEEP_STOP = 40e9

DEFAULT_SETTING = 8

BLOCKS = [ROOT / "spice" / "tx_ser8.spice", ROOT / "spice" / "tx_driver.spice",
          ROOT / "spice" / "tx_top.spice"]
CHANNEL = ROOT / "channel" / "channel.spice"

SUPPLIES = ("vdd_ck", "vdd_ser", "vdd", "vddtx")
# the driver's lines that tx_ser8 drives, whose load the front run places
INPUT_LINES = segment_lines.LINES + segment_lines.CLASS_LINES
TOP_PORTS = (["ckin_p", "ckin_n", "por_n"] + [f"ser{i}" for i in range(8)] + ["clk_ser", "clk_word"]
             + list(deemph.ENABLE_PINS) + list(balance.PINS)
             + [f"pu{i}" for i in range(6)] + [f"pd{i}" for i in range(6)]
             + ["drv_en", "txp", "txn"] + list(SUPPLIES) + ["vss"])


class LaneError(RuntimeError):
    pass


class SwingError(LaneError):
    """The pads' settled levels of a step run do not follow the data line."""


@dataclass
class Design:
    files: list
    channel: Path
    netlist: Path = None
    source: str = "schematic"


@dataclass
class Drive:
    setting: int
    enables: dict
    pu: int
    pd: int
    bal: tuple = None
    track: str = None

    def pins(self):
        levels = {"drv_en": 1}
        if set(self.enables) != set(deemph.ENABLE_PINS):
            raise LaneError(f"enables {sorted(self.enables)} are not tx_driver's {len(deemph.ENABLE_PINS)} pins")
        for pin in deemph.ENABLE_PINS:
            if self.enables[pin] not in (0, 1):
                raise LaneError(f"enable {pin} = {self.enables[pin]!r} is not 0 or 1")
            levels[pin] = int(self.enables[pin])
        for name, code in (("pu", self.pu), ("pd", self.pd)):
            if not 0 <= int(code) < 64:
                raise LaneError(f"{name} code {code} is not 0 to 63")
            for i in range(6):
                levels[f"{name}{i}"] = (int(code) >> i) & 1
        try:
            code = balance.code(self.setting, deemph.track(self.pu, self.pd)) if self.bal is None else self.bal
            levels.update(balance.levels(code))
        except ValueError as error:
            raise LaneError(str(error)) from None
        return levels


@dataclass
class Timing:
    word_edge: float
    latency: int
    pad_phase: float
    swing: float
    edge: float
    common: float
    cpu: float
    source_swing: float = 0.0
    source_ramp: float = 0.0
    line_latency: float = 0.0
    driver_delay: float = 0.0
    dcd: float = 0.0
    step_time: np.ndarray = field(default=None, repr=False)
    step_value: np.ndarray = field(default=None, repr=False)


def leaf_cells():
    return sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))


def design(folder):
    """The lane's own blocks: leaf netlists, the SPICE above them and the channel."""
    missing = [str(path) for path in BLOCKS + [CHANNEL] if not path.exists()]
    if missing:
        raise LaneError(f"missing {', '.join(missing)}")
    cells = leaf_cells()
    if not cells and not os.environ.get("SIGNOFF_NETLIST"):
        raise LaneError("no leaf schematics in cells/")
    if os.environ.get("SIGNOFF_NETLIST"):
        source = "signoff netlist"
    elif spice.use_drawn():
        source = "schematic, extracted output stage"
    else:
        source = "schematic"
    return Design(list(BLOCKS), CHANNEL, spice.netlist_file(cells, folder), source)


def drive(setting, pu=deemph.PU_CODE, pd=deemph.PD_CODE, track=None):
    """Static pins of a de-emphasis setting at full swing, the impedance codes and the balance code,
    on the given track or the codes' one."""
    try:
        enables = deemph.enables(setting, pu, pd, track=track)
        code = balance.code(setting, track or deemph.track(pu, pd))
    except ValueError as error:
        raise LaneError(str(error)) from None
    return Drive(setting, enables, pu, pd, code, track)


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# CPU seconds of each block run of this process, by label, for the bench's cpu figures
SPENT = {}


def spent(label, cpu):
    print(f"cpu: {label} {cpu:.1f} s", file=sys.stderr)
    key = re.sub(r"\d+$", "", label).replace(" ", "_")
    SPENT[key] = SPENT.get(key, 0.0) + cpu


def _spending(function, args, kwargs):
    saved = dict(SPENT)
    SPENT.clear()
    try:
        return function(*args, **kwargs), dict(SPENT)
    finally:
        SPENT.clear()
        SPENT.update(saved)


def block_runs(tasks):
    """{label: (function, args, kwargs)} side by side, as parallel.run runs them: {label: result}.
    The CPU seconds that each task's runs give spent() are added to this process's."""
    runs = parallel.run({label: (_spending, (function, args, kwargs), {})
                         for label, (function, args, kwargs) in tasks.items()})
    results = {}
    for label, ((result, used), _) in runs.items():
        for key, value in used.items():
            SPENT[key] = SPENT.get(key, 0.0) + value
        results[label] = result
    return results


def spent_figures(lane_label=None):
    """cpu_LABEL_s of every block run so far, and cpu_blocks_s of all but the lane's own transient."""
    figures = {f"cpu_{label}_s": value for label, value in SPENT.items()}
    figures["cpu_blocks_s"] = sum(value for label, value in SPENT.items() if label != lane_label)
    return figures


def pwl(points):
    pairs = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append(" ".join(pairs[start:start + 6]))
    return "PWL(" + "\n+ ".join(lines) + ")"


def nrz(values, boundaries, edge):
    """PWL points of a stream holding values[i] from boundaries[i] to boundaries[i + 1]."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points.append((boundaries[index] - edge / 2, values[index - 1]))
            points.append((boundaries[index] + edge / 2, values[index]))
    return points


# Deck parts shared by the lane and its front run

def includes(header, design):
    lines = [f".include {Path(header).resolve()}"]
    if design.netlist is not None:
        lines.append(f".include {Path(design.netlist).resolve()}")
    netlist_text = Path(design.netlist).read_text() if design.netlist is not None else ""
    if ".subckt sg13g2_dfrbp_1" not in netlist_text.lower():
        lines.append(f".include {spice.STDCELLS}")
    return lines + [f".include {Path(path).resolve()}" for path in design.files + [design.channel]]


def bench_sources(vdd, drive, release=RELEASE):
    """Supplies, bench clock and reset, static pins, and the RTL output register on its own
    supply (vdd_rtl) so that the IP's domains carry only the IP."""
    lines = [""] + [f"v{name} {name} 0 {vdd}" for name in SUPPLIES + ("vdd_rtl",)] + ["vvss vss 0 0"]

    high = CLOCK / 2 - CLOCK_EDGE
    lines += [
        "",
        f"vckp ckp_src 0 PULSE(0 {vdd} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK})",
        f"vckn ckn_src 0 PULSE({vdd} 0 {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK})",
        f"rckp ckp_src ckin_p {SOURCE_OHM}",
        f"rckn ckn_src ckin_n {SOURCE_OHM}",
        f"vpor por_src 0 PWL(0 0 {release:.6g} 0 {release + PIN_EDGE:.6g} {vdd})",
        f"rpor por_src por_n {PIN_OHM}",
        f"rporreg por_src por_reg {PIN_OHM}",
    ]

    lines += ["", f"vpinhi pin_hi 0 {vdd}", "vpinlo pin_lo 0 0"]
    for pin, level in drive.pins().items():
        lines.append(f"r{pin} {'pin_hi' if level else 'pin_lo'} {pin} {PIN_OHM}")
    return lines


def register(data):
    """The RTL's output register (kit flip-flops) and its clock tree (kit buffers)."""
    lines = [
        "",
        "xtreeroot ck_tree clk_ser vdd_rtl vss sg13g2_buf_4",
        "xtreea ck_reg_a ck_tree vdd_rtl vss sg13g2_buf_4",
        "xtreeb ck_reg_b ck_tree vdd_rtl vss sg13g2_buf_4",
        "xwordtree ck_word_tree clk_word vdd_rtl vss sg13g2_buf_4",
    ]
    for i in range(8):
        clock = "ck_reg_a" if i < 4 else "ck_reg_b"
        lines += [
            f"xreg{i} ser{i} ser{i}_n {clock} d{i} por_reg vdd_rtl vss sg13g2_dfrbp_1",
            f"vd{i} d{i}_src 0 {data[i]}",
            f"rd{i} d{i}_src d{i} {PIN_OHM}",
        ]
    return lines


def control(stop, probes, output):
    # A device quantity (@...) is kept through the transient only when it is saved ahead of it,
    # else wrdata writes its last value at every time point.
    saved = [f"save {' '.join(probes)}"] if any(probe.startswith("@") for probe in probes) else []
    return [
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *saved,
        f"tran 2p {stop:.6g} 0 {MAX_STEP}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def deck(title, header, design, vdd, drive, data, aggressors, stop, probes, output, release=RELEASE):
    """Lane deck text. data holds the eight register D sources; aggressors is None for quiet
    aggressor lines or a pair of (p, n) sources, each a PWL or a Behavioural expression."""
    lines = [f"* {title}"] + includes(header, design) + bench_sources(vdd, drive, release) + register(data)

    # transmitter, channel and receiver
    lines += [
        "",
        "xtop " + " ".join(TOP_PORTS) + " tx_top",
        "xch txp txn far_p far_n agg1_p agg1_n agg1f_p agg1f_n agg2_p agg2_n agg2f_p agg2f_n channel",
        f"rrx far_p far_n {RECEIVER_OHM}",
        f"rterm1 agg1f_p agg1f_n {RECEIVER_OHM}",
        f"rterm2 agg2f_p agg2f_n {RECEIVER_OHM}",
    ]

    # aggressors
    if aggressors is None:
        lines += [f"rquiet1 agg1_p agg1_n {RECEIVER_OHM}", f"rquiet2 agg2_p agg2_n {RECEIVER_OHM}"]
    else:
        for index, pair in enumerate(aggressors, start=1):
            for side, value in zip("pn", pair):
                kind = "b" if isinstance(value, segment_lines.Behavioural) else "v"
                lines.append(f"{kind}a{index}{side} agg{index}_src_{side} 0 {value}")
            lines += [
                f"ra{index}p agg{index}_src_p agg{index}_p {SOURCE_OHM}",
                f"ra{index}n agg{index}_src_n agg{index}_n {SOURCE_OHM}",
            ]
    return "\n".join(lines + control(stop, probes, output)) + "\n"


def simulate(text, folder, name, output, stop, label=None):
    """Run a deck and load its waveform, which must reach the stop time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    spent(label or name, cpu)
    data = wave.load(Path(folder) / output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise LaneError(f"{name} ended at {data['time'][-1]:.4g} s before {stop:.4g} s")
    return data, cpu


# Front run: tx_top without its driver

def subckt_body(path, name):
    """Element lines of a subcircuit, continuation lines joined, comments dropped."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if match is None:
        raise LaneError(f"{path}: no subcircuit {name}")
    ports = match.group(1).split()
    ports = ports[:ports.index("params:")] if "params:" in ports else ports
    body = [line.strip() for line in match.group(2).splitlines()
            if line.strip() and not line.strip().startswith("*")]
    return ports, body


def defining(files, name):
    """The one file of a design that defines a subcircuit."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b", re.M | re.I)
    found = [path for path in files if pattern.search(Path(path).read_text())]
    if len(found) != 1:
        raise LaneError(f"{len(found)} files of the design define {name}")
    return found[0]


def instance_of(line, name):
    """Nets of an instance line of subcircuit name, or None for any other line."""
    fields = line.split()
    if fields[0][0].lower() != "x":
        return None
    names = [index for index, token in enumerate(fields) if token.lower() == name]
    return fields[1:names[0]] if names else None


# nets of the two-terminal and MOS elements; an X line takes every field up to its subcircuit.
# A B source reads the nets of its expression without loading them.
TERMINALS = {"b": 2, "c": 2, "r": 2, "l": 2, "m": 4}


def element_nets(line):
    """Nets of an element line, or None for a kind the lane does not place."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind == "x":
        ends = [index for index, token in enumerate(fields) if "=" in token or token.lower() == "params:"]
        return fields[1:(ends[0] if ends else len(fields)) - 1]
    if kind in TERMINALS:
        return fields[1:1 + TERMINALS[kind]]
    return None


def front_lines(files):
    """tx_top's elements with the driver left out and the driver's input stage on the segment lines.

    The input stage is every element of tx_driver that touches a segment or class line (the
    segment cells, tx_balance and the line wires). It is placed with its other nets renamed, so the
    serializer's line multiplexers see their real load.
    """
    top_ports, body = subckt_body(defining(files, "tx_top"), "tx_top")
    driver_ports, _ = subckt_body(defining(files, "tx_driver"), "tx_driver")
    missing = set(top_ports) - set(TOP_PORTS)
    if missing:
        raise LaneError(f"tx_top has ports the lane does not drive: {sorted(missing)}")
    placed = [line for line in body if instance_of(line, "tx_driver") is None]
    instances = [instance_of(line, "tx_driver") for line in body if instance_of(line, "tx_driver") is not None]
    if len(instances) != 1 or len(instances[0]) != len(driver_ports):
        raise LaneError("tx_top must hold one tx_driver instance on all its ports")
    return placed + input_stage(files, dict(zip(driver_ports, instances[0])))


def input_stage(files, mapping):
    """Every element of tx_driver that touches a segment or class line, on the nets that mapping gives
    tx_driver's ports, with its other nets renamed drvload_*."""
    driver_ports, driver_body = subckt_body(defining(files, "tx_driver"), "tx_driver")
    absent = [name for name in INPUT_LINES if name not in driver_ports]
    if absent:
        raise LaneError(f"tx_driver has no ports {', '.join(absent)}")
    unmapped = [name for name in driver_ports if name not in mapping]
    if unmapped:
        raise LaneError(f"no nets for tx_driver's ports {', '.join(unmapped)}")
    inputs = {mapping[name] for name in INPUT_LINES}
    placed = []
    for line in driver_body:
        fields = line.split()
        nets = element_nets(line)
        if nets is None:
            if inputs & {mapping.get(token) for token in fields[1:]}:
                raise LaneError(f"tx_driver element {fields[0]} on a segment line is of a kind the lane does not place")
            continue
        if not inputs & {mapping.get(net) for net in nets}:
            continue
        renamed = [mapping.get(net, f"drvload_{net}") for net in nets]
        placed.append(" ".join([f"{fields[0]}_load"] + renamed + fields[1 + len(nets):]))
    return placed


def front_run(corner, folder, design, vdd, drive):
    """Clocks and serializer of tx_top on the lane's own bench sources, with one word held
    on the register: the register clock's phase, the first bit's delay to the data line, and
    the data line's even and odd UI."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_file(corner, folder)
    data = [f"DC {vdd if (FRONT_WORD >> i) & 1 else 0}" for i in range(8)]
    stop = RELEASE + 2 * WORD + FRONT_UI * UI
    lines = [f"* sst_tx front run, {corner}"] + includes(header, design) + bench_sources(vdd, drive)
    lines += register(data) + [""] + front_lines(design.files)
    text = "\n".join(lines + control(stop, ["v(ck_reg_a)", "v(data)"], "front.txt")) + "\n"
    waves, cpu = simulate(text, folder, "front", "front.txt", stop)
    return analyse_front(waves, vdd) + (cpu,)


def analyse_front(waves, vdd):
    """(word edge, first bit at the data line after it, duty-cycle distortion) of a front run.

    The register holds FRONT_WORD from its first clock edge after reset, so the data line
    is low before the first bit, and after it the runs follow the word. dcd is the even UI's
    width less the odd UI's, with bit 0 of a word even.
    """
    time = waves["time"]
    edges = wave.crossings(time, waves["v(ck_reg_a)"], vdd / 2, +1)
    edges = edges[edges > RELEASE]
    if edges.size < 3:
        raise LaneError(f"{edges.size} clk_ser edges at the register after reset, fewer than 3")
    periods = np.diff(edges)
    if np.any(np.abs(periods - WORD) > 0.02 * WORD):
        raise LaneError(f"clk_ser period {periods.min():.4g} to {periods.max():.4g} s, not {WORD:.4g} s")
    word_edge = float(edges[0])

    data = waves["v(data)"]
    rising = wave.crossings(time, data, vdd / 2, +1)
    rising = [at for at in rising[rising > word_edge]
              if np.all(data[(time >= at - 5 * UI) & (time < at - UI / 2)] < vdd / 2)]
    if not rising:
        raise LaneError("no bits on the data line after reset")
    first = float(rising[-1])

    # every crossing against the word's pattern
    available = int((time[-1] - first) / UI) - 1
    pattern = [(FRONT_WORD >> (i % 8)) & 1 for i in range(available)]
    expected = [i for i in range(1, len(pattern)) if pattern[i] != pattern[i - 1]]
    if len(expected) < 8:
        raise LaneError(f"{len(expected)} data line edges after the first bit, fewer than 8")
    crossings = wave.crossings(time, data, vdd / 2)
    offsets = {0: [], 1: []}
    for index in expected:
        nominal = first + index * UI
        near = crossings[np.abs(crossings - nominal) < UI / 3]
        if near.size != 1:
            raise LaneError(f"the data line has {near.size} edges near bit {index} of word 0x{FRONT_WORD:02X}")
        offsets[index % 2].append(near[0] - nominal)
    even, odd = float(np.mean(offsets[0])), float(np.mean(offsets[1]))
    return word_edge, first - word_edge, 2 * (odd - even)


# Driver step and levels into the channel

def driver_setup(corner, folder, design):
    cells = None if design.netlist is not None else []
    return drivestate.setup(corner, folder, files=[defining(design.files, "tx_driver")], cells=cells)


def driver_levels(corner, folder, design, settings, pu, pd, track=None):
    """Differential pad levels of every setting for the model: {setting: Levels}, and the CPU seconds.

    The transition level is one operating point of a transition bit at setting 0 into the
    channel. Every setting drives all its segments on a transition bit at full swing, so
    that level serves them all, and txn takes txp's pull-down as its pull-up, so a negative
    bit's differential level is the same as a positive one's. The non-transition level of
    every other setting is that of an isolated non-transition bit at mid-UI, as a fraction of
    the transition bit before it, from the deemph bench's transients of 0011 data into
    100 ohm, both polarities averaged. A settled state would miss a shunt gate that turns on
    late in a one-bit run.
    """
    return levels_of(block_runs(levels_tasks(corner, folder, design, settings, pu, pd, track)), settings)


def levels_tasks(corner, folder, design, settings, pu, pd, track=None):
    """The transition level's operating point and the isolated-bit runs, as block_runs tasks."""
    folder = Path(folder)
    setup = driver_setup(corner, folder, design)
    tasks = {"levels": (transition_level, (corner, folder, setup, pu, pd, track, design.channel), {})}
    shaped = [setting for setting in settings if setting != 0]
    if shaped:
        tasks.update(deemph_bench.isolated_tasks(corner, folder, setup, pu, pd, track, shaped))
    return tasks


def transition_level(corner, folder, setup, pu, pd, track, channel):
    """Differential pad level of a transition bit at setting 0 into the channel, and its CPU seconds."""
    folder = Path(folder)
    rows = folder / "levels_rows.txt"
    rows.unlink(missing_ok=True)
    state = drivestate.State(1, 0, 0, pu, pd, track=track)

    # Source stepping, as in the step run, and noopiter skips the plain Newton run that fails
    # ahead of it.
    control = [".option gminsteps=0 noopiter", ".control", "set num_threads=1", "op",
               f'echo "level transition $&v(txp) $&v(txn)" >> {rows.name}']
    lines = [f"* tx_driver pad levels into the channel, {corner}"]
    lines += drivestate.circuit(setup, state, drivestate.ChannelLoad(channel))
    text = "\n".join(lines + control + [".endc", ".end"]) + "\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "levels")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    spent("levels", cpu)
    if rows.exists():
        for line in rows.read_text().splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[:2] == ["level", "transition"]:
                return float(fields[2]) - float(fields[3]), cpu
    raise LaneError(f"no transition level in {rows}")


def levels_of(runs, settings):
    """{setting: Levels} and the CPU seconds, from the results of levels_tasks."""
    transition, cpu = runs["levels"]
    isolated, more = {}, 0.0
    for label, result in runs.items():
        if label.startswith("isolated "):
            isolated.update(result[0])
            more += result[1]
    shaped = [setting for setting in settings if setting != 0]
    ratios = {0: 1.0}
    if shaped:
        missing = sorted(set(shaped) - set(isolated))
        if missing:
            raise LaneError(f"no isolated bits of settings {missing}")
        spent("isolated bits", more)
        cpu += more
        for setting in shaped:
            polarities = isolated[setting]
            transitions = sum(polarities[p][0] for p in deemph_bench.POLARITIES)
            ratios[setting] = sum(polarities[p][1] for p in deemph_bench.POLARITIES) / transitions
        print("levels: isolated non-transition bits " + ", ".join(
            f"{setting} {20 * np.log10(ratios[setting]):.2f} dB" for setting in shaped), file=sys.stderr)
    return {setting: txmodel.Levels(transition, transition * ratios[setting]) for setting in settings}, cpu


def step_bits(stop):
    """The step run's bits, one zero ahead of STEP_AT, STEP_UI ones and zeros to the stop time,
    and the time bit 0 starts."""
    start = STEP_AT - UI
    count = int(np.ceil((stop - start) / UI))
    return [0] + [1] * STEP_UI + [0] * max(count - 1 - STEP_UI, 1), start


def step_deck(corner, folder, design, pu, pd, setting, stop, output, track=None):
    """tx_driver driving the channel while the segment lines carry one run of STEP_UI ones."""
    setup = driver_setup(corner, folder, design)
    vdd = setup.vdd
    stream, start = step_bits(stop)
    sources = segment_lines.bit_sources(stream, vdd, UI, drivestate.DATA_EDGE, start)
    state = drivestate.State(0, 0, setting, pu, pd, track=track)
    lines = [f"* tx_driver step into the channel, {corner}, setting {setting}"]
    lines += drivestate.circuit(setup, state, drivestate.ChannelLoad(design.channel), sources)

    # Sparse and source stepping. Under KLU, gmin stepping takes about 20 s to tx_driver's
    # operating point and source stepping fails; Sparse finds the same point in about 8 s,
    # which outweighs its slower transient on a run this short.
    lines += ["", ".option gminsteps=0 noopiter", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran 1p {stop:.6g} 0 {MAX_STEP}",
              f"wrdata {output} v(data) v(txp) v(txn) v(far_p) v(far_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def step_run(corner, folder, design, pu, pd, setting=0, track=None):
    folder = Path(folder)
    stop = STEP_AT + 2 * STEP_UI * UI
    text, vdd = step_deck(corner, folder, design, pu, pd, setting, stop, "step.txt", track)
    waves, cpu = simulate(text, folder, "step", "step.txt", stop, label="step" if setting == 0 else "own step")
    return analyse_step(waves, vdd) + (cpu,)


def delay_run(corner, folder, design, pu, pd, setting, track=None):
    """The step run's rising edge alone: the delay from the data line to the pads at a setting."""
    folder = Path(folder)
    stop = STEP_AT + DELAY_UI * UI
    text, vdd = step_deck(corner, folder, design, pu, pd, setting, stop, "delay.txt", track)
    waves, cpu = simulate(text, folder, "delay", "delay.txt", stop)
    return analyse_delay(waves, vdd), cpu


def analyse_delay(waves, vdd):
    """Delay from the data line's rising crossing to the pads' first rising zero crossing, as in analyse_step."""
    time = waves["time"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    data_rise = wave.crossings(time, waves["v(data)"], vdd / 2, +1)
    if data_rise.size != 1:
        raise LaneError(f"the data line rises {data_rise.size} times in the delay run")
    if np.any(pad[time <= data_rise[0]] >= 0):
        raise LaneError("the pads are not low ahead of the data line's rise in the delay run")
    crossing = wave.crossings(time, pad, 0.0, +1)
    if crossing.size < 1:
        raise LaneError("the pads do not cross in the delay run")
    return float(crossing[0] - data_rise[0])


def analyse_step(waves, vdd):
    """(pad step time and value, data-to-pad delay, swing, 20-80% edge, common mode) of a step run.

    The step is the mean of the rising edge and the inverted falling edge, each on its own
    time from its data line crossing, so that a slow pull-up or pull-down shows in the model.
    """
    time = waves["time"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    data_rise = wave.crossings(time, waves["v(data)"], vdd / 2, +1)
    data_fall = wave.crossings(time, waves["v(data)"], vdd / 2, -1)
    if data_rise.size != 1 or data_fall.size != 1 or data_fall[0] < data_rise[0] + 4 * UI:
        raise LaneError(f"the data line rises {data_rise.size} and falls {data_fall.size} times in the step run")
    half = (data_fall[0] - data_rise[0]) / 2
    before = pad[time <= data_rise[0] - UI / 4]
    if before.size == 0:
        raise LaneError("no pad record ahead of the step")
    low = float(before.mean())
    high = float(pad[(time >= data_fall[0] - UI) & (time <= data_fall[0] - UI / 4)].mean())
    end = float(pad[time >= time[-1] - UI].mean())
    if high - low <= 0 or high - end <= 0:
        raise SwingError("pad swing of the step run is not positive")
    for level, at in ((high, data_fall[0] - UI / 4), (end, time[-1])):
        settled = pad[(time >= at - 1.5 * UI) & (time <= at)]
        if np.ptp(settled) > 0.02 * (high - low):
            raise LaneError("pads not settled ahead of an edge of the step run")

    # Each edge from 2 UI ahead of its data line crossing until the other edge. The pads answer
    # the line about 0.5 ns late at tt, so this keeps the channel's reflections and leaves out the
    # other edge.
    offset = np.arange(-2 * UI, min(2 * half, time[-1] - data_fall[0]), 1e-12)
    rising = (np.interp(data_rise[0] + offset, time, pad) - low) / (high - low)
    falling = (high - np.interp(data_fall[0] + offset, time, pad)) / (high - end)
    step_value = (high - low) * (rising + falling) / 2 + low
    crossing = wave.crossings(time, pad, 0.0, +1)
    if crossing.size < 1:
        raise LaneError("the pads do not cross in the step run")
    edge = wave.edge_time(time, pad, low, high, data_rise[0])
    common = float(((waves["v(txp)"] + waves["v(txn)"]) / 2)[time >= time[-1] - UI].mean())
    return offset, step_value, float(crossing[0] - data_rise[0]), high - low, edge, common


# Timing and aggressor sources from block runs

def timing_run(corner, folder, design, vdd, drive, aggressors=True):
    """Everything the lane deck needs before it is written, from short block runs: the
    register clock's phase and the first bit's delay to the data line (front run), the driver's
    delay, swing, edge and common mode at the pad (step run), and the aggressor source
    that copies them (left uncalibrated for a deck with quiet aggressors)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return timing_of(corner, folder, design, block_runs(timing_tasks(corner, folder, design, vdd, drive)),
                     aggressors)


def timing_tasks(corner, folder, design, vdd, drive):
    """The front and step runs of timing_run, as block_runs tasks."""
    folder = Path(folder)
    return {"front": (front_run, (corner, folder / "front", design, vdd, drive), {}),
            "step": (step_run, (corner, folder / "step", design, drive.pu, drive.pd), {"track": drive.track})}


def timing_of(corner, folder, design, runs, aggressors=True):
    """The timing from the front and step runs, with the aggressor source calibrated where asked."""
    word_edge, line_latency, dcd, front_cpu = runs["front"]
    step_time, step_value, delay, swing, edge, common, step_cpu = runs["step"]
    first = word_edge + line_latency + delay
    timing = Timing(word_edge, int(round((first - word_edge) / UI)), (first / UI) % 1.0, swing, edge,
                    common, front_cpu + step_cpu, line_latency=line_latency, driver_delay=delay, dcd=dcd,
                    step_time=step_time, step_value=step_value)
    return calibrate(corner, folder, design, timing) if aggressors else timing


def retime(corner, folder, design, timing, drive, step=None):
    """The timing at another setting. The driver's delay from the data line to the pad moves with the
    setting (about 100 ps between settings 0 and 9 at tt), so a step run at the lane's own
    setting places the aggressors. Swing, edge and common mode stay those of setting 0.
    step is the model's own step run at that setting, when it made one."""
    if drive.setting == 0:
        return timing
    if step is None:
        delay, cpu = delay_run(corner, Path(folder) / f"delay{drive.setting}", design, drive.pu, drive.pd,
                               drive.setting, drive.track)
    else:
        _, _, delay, _, _, _, cpu = step
    first = timing.word_edge + timing.line_latency + delay
    return replace(timing, latency=int(round((first - timing.word_edge) / UI)), pad_phase=(first / UI) % 1.0,
                   driver_delay=delay, cpu=timing.cpu + cpu)


def calibrate(corner, folder, design, timing, runs=3):
    """Aggressor source that gives the victim's pad swing and edge. A known source drives
    the victim port of the channel alone, and its swing is scaled and its ramp corrected,
    taking the pad's own slowing as adding in quadrature."""
    header = spice.header_file(corner, folder)
    pattern = np.array([0] * 8 + [1, 1, 1, 1, 0, 0, 0, 0] * 4) * 2.0 - 1
    boundaries = (np.arange(pattern.size) + 1) * UI
    stop = boundaries[-1] + 2 * UI
    target = timing.edge
    ramp = timing.edge / 0.6
    tried = []
    for run in range(runs):
        points = {side: nrz(timing.common + sign * pattern * CALIBRATION_SWING / 4, boundaries, ramp)
                  for side, sign in (("p", 1), ("n", -1))}
        lines = [
            f"* sst_tx lane aggressor calibration, {corner}",
            f".include {Path(header).resolve()}",
            f".include {Path(design.channel).resolve()}",
            f"vcalp cal_p 0 {pwl(points['p'])}",
            f"vcaln cal_n 0 {pwl(points['n'])}",
            f"rcalp cal_p vn_p {SOURCE_OHM}",
            f"rcaln cal_n vn_n {SOURCE_OHM}",
            "xch vn_p vn_n far_p far_n agg1_p agg1_n agg1f_p agg1f_n agg2_p agg2_n agg2f_p agg2f_n channel",
            f"rrx far_p far_n {RECEIVER_OHM}",
        ] + [f"r{node} {node}_p {node}_n {RECEIVER_OHM}" for node in ("agg1", "agg1f", "agg2", "agg2f")] + [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 2p {stop:.6g} 0 {MAX_STEP}",
            "wrdata calibration.txt v(vn_p) v(vn_n)",
            ".endc",
            ".end",
        ]
        waves, cpu = simulate("\n".join(lines) + "\n", folder, f"calibration{run}", "calibration.txt", stop)
        timing.cpu += cpu
        time = waves["time"]
        pad = waves["v(vn_p)"] - waves["v(vn_n)"]
        rising = wave.crossings(time, pad, 0.0, +1)
        if rising.size == 0:
            raise LaneError("calibration source does not reach the pad")
        _, high, low, edge = word_pattern(time, pad, float(rising[0]))
        source = 0.6 * ramp
        if abs(edge - target) < 0.01 * target:
            break
        tried.append((ramp, edge))
        ramp = next_ramp(tried, target)
    else:
        raise LaneError(f"aggressor edge {edge:.3g} s at the pad after {runs} runs, not {target:.3g} s")
    timing.source_swing = CALIBRATION_SWING * timing.swing / (high - low)
    timing.source_ramp = source / 0.6
    return timing


def next_ramp(tried, target):
    """Source ramp (0 to 100%) for the next calibration run, from the (ramp, 20-80% pad
    edge) pairs tried so far.

    The quadrature guess creeps near the pad's own slowing and stalls where the pad edge
    comes out faster than the source's, so later runs take the secant of the last two and a
    stalled guess is scaled by the edge error instead.
    """
    if not tried or target <= 0 or any(r <= 0 or e <= 0 for r, e in tried):
        raise LaneError(f"no usable calibration runs for a {target:.3g} s edge: {tried}")
    ramp, edge = tried[-1]
    slowing = edge ** 2 - (0.6 * ramp) ** 2
    if slowing > 0:
        ramp = np.sqrt(max(target ** 2 - slowing, 0.0)) / 0.6
    else:
        ramp *= target / edge
    if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
        (ramp0, edge0), (ramp1, edge1) = tried[-2:]
        ramp = ramp1 + (target - edge1) * (ramp1 - ramp0) / (edge1 - edge0)
    return float(min(max(ramp, 0.3 * target / 0.6), 2 * target / 0.6))


def word_pattern(time, pad, first):
    """Crossings, settled levels and mean 20-80% edge of four-UI runs at a pad."""
    every = wave.crossings(time, pad, 0.0)
    every = every[(every >= first - UI / 4) & (every <= first + 16.5 * UI)]
    if every.size < 5:
        raise LaneError(f"{every.size} pad crossings in two words after the first bit, fewer than 5")
    runs = np.diff(every) / UI
    if np.any(np.abs(runs - 4) > 0.25):
        raise LaneError(f"pad runs of {runs.min():.2f} to {runs.max():.2f} UI, not 4")

    # levels and edges after the first run
    highs, lows = [], []
    for index, at in enumerate(every[1:], start=1):
        window = (time >= at + 2.5 * UI) & (time <= at + 3.5 * UI)
        level = float(pad[window].mean())
        (highs if index % 2 == 0 else lows).append(level)
    high, low = float(np.mean(highs)), float(np.mean(lows))
    if high - low <= 0:
        raise LaneError("pad swing is not positive")
    edge = float(np.mean([wave.edge_time(time, pad, low, high, at - 1.5 * UI) for at in every[1:]]))
    if not 5e-12 < edge < UI:
        raise LaneError(f"pad edge {edge:.3g} s out of range")
    return every, high, low, edge


# Model

@dataclass
class ModelRun:
    model: txmodel.Model
    choice: txmodel.Choice
    codes: dict
    cpu: float


def codes(corner, folder):
    """Impedance codes and shunt track that zqcal finds in Icarus on a replica table made at the corner."""
    try:
        found = calibration.codes(corner, folder)
    except calibration.CalibrationError as error:
        raise LaneError(str(error)) from error
    spent("codes", found["cpu"])
    return found


def channel_sweep(corner, folder, design):
    driven = channel_model.VICTIM_NEAR + channel_model.AGGRESSOR_NEAR[1] + channel_model.AGGRESSOR_NEAR[2]
    before = cpu_seconds()
    frequency, s = channel_model.run_ac(folder, driven, SWEEP_POINTS, SWEEP_STOP, corner=corner,
                                        netlist=Path(design.channel).resolve())
    spent("channel sweep", cpu_seconds() - before)
    return txmodel.channel_from_s(frequency, s, channel_model.VICTIM_NEAR, channel_model.VICTIM_FAR,
                                  (channel_model.AGGRESSOR_NEAR[1], channel_model.AGGRESSOR_NEAR[2]))


def build_model(corner, folder, design, timing, pu, pd, settings=deemph.SETTINGS, track=None):
    runs = block_runs(model_tasks(corner, folder, design, pu, pd, settings, track))
    return model_of(timing, design, runs, settings)


def model_tasks(corner, folder, design, pu, pd, settings=deemph.SETTINGS, track=None):
    """The channel sweep and the driver's level runs, as block_runs tasks."""
    folder = Path(folder)
    return {"channel sweep": (channel_sweep, (corner, folder / "channel", design), {}),
            **levels_tasks(corner, folder / "levels", design, list(settings), pu, pd, track)}


def model_of(timing, design, runs, settings=deemph.SETTINGS):
    """The model from the timing and the results of model_tasks, and the level runs' CPU seconds."""
    levels, cpu = levels_of(runs, list(settings))
    parameters = txmodel.Parameters(runs["channel sweep"], timing.step_time, timing.step_value, levels,
                                    timing.swing, timing.dcd, UI, design.source)
    return txmodel.Model(parameters), cpu


def train(model):
    """txmodel.train, with the settings scored side by side."""
    scores = parallel.run({setting: (txmodel.setting_score, (model, setting, AGGRESSOR_PHASES), {})
                           for setting in model.settings()})
    by_setting = {setting: score for setting, (score, _) in scores.items()}
    return txmodel.assess(model, txmodel.best_setting(by_setting), AGGRESSOR_PHASES, by_setting)


def setting_model(corner, folder, design, model, choice, pu, pd, track=None):
    """The model again with the chosen setting's own pad step, and that setting's figures.

    Training compares the settings on the setting-0 step and the taps of their levels. The
    shunted and split segments switch on their own gates, later and for a shorter time than
    the driving ones at slow, so at the chosen setting a step run of its own replaces the
    taps. Returns the model, the choice and the step run (None at setting 0, or where the
    step's settled pads go against the data).
    """
    if choice.setting == 0:
        return model, choice, None

    # A driver whose settled pads go against the data at this setting gives no step to take, so
    # the taps of its isolated levels stand.
    try:
        step = step_run(corner, Path(folder) / f"step{choice.setting}", design, pu, pd, choice.setting, track)
    except SwingError as error:
        print(f"model: setting {choice.setting} keeps its taps, because its own step failed: {error}",
              file=sys.stderr)
        return model, choice, None
    parameters = replace(model.parameters, setting_steps={choice.setting: (step[0], step[1])})
    own = txmodel.Model(parameters)
    return own, txmodel.assess(own, choice.setting, AGGRESSOR_PHASES, choice.by_setting), step


def model_figures(run):
    choice = run.choice
    return {
        "eye_height_1e12_mv": choice.statistical.height * 1e3,
        "eye_height_1e12_even_mv": choice.statistical.even_height * 1e3,
        "eye_height_1e12_odd_mv": choice.statistical.odd_height * 1e3,
        "eye_width_1e12_ui": choice.statistical.width,
        "worst_eye_height_mv": choice.worst.height * 1e3,
        "worst_eye_width_ui": choice.worst.width,
        "crosstalk_closure_mv": choice.closure * 1e3,
        "quiet_worst_eye_height_mv": choice.crosstalk_free.height * 1e3,
        "setting": choice.setting,
        "aggressor_phase_ui": choice.aggressor_phase,
        "random_jitter_ps": txmodel.RANDOM_JITTER * 1e12,
        "noise_mv": txmodel.NOISE * 1e3,
        "pu_code": run.codes["pu"],
        "pd_code": run.codes["pd"],
        "track": deemph.TRACKS.index(run.codes.get("track") or deemph.track(run.codes["pu"], run.codes["pd"])),
    }


def state_model(run, stream=sys.stdout):
    choice = run.choice
    print(f"model: estimates at 1e-12 with {txmodel.RANDOM_JITTER * 1e12:.1f} ps rms random jitter and "
          f"{txmodel.NOISE * 1e3:.0f} mV rms noise at the receiver: eye "
          f"{choice.statistical.height * 1e3:.0f} mVppd, {choice.statistical.width:.3f} UI at setting "
          f"{choice.setting}, aggressors {choice.aggressor_phase:.4g} UI after the victim; crosstalk alone "
          f"closes {choice.closure * 1e3:.0f} mVppd", file=stream)


# IBIS-AMI model

class AmiLane:
    """The AMI model at one setting, with the model's setting-0 pad step through the channel as
    its analog part (what an IBIS simulator takes from the buffer's tables)."""

    def __init__(self, library, row):
        self.library = Path(library)
        self.row = row
        self.mismatch = float("nan")

    def far_end(self, model, victim_bits):
        """Far-end victim waveform of the bits, on the grid and time origin of txmodel.waveform.

        The stimulus goes through AMI_GetWave and then the analog impulse response. The same
        stimulus through AMI_Init's impulse response is kept as a check of the two paths.
        """
        from scipy.signal import fftconvolve

        step = model.step
        per_ui = int(round(model.ui / step))
        impulse = np.diff(model.victim_step, prepend=0.0)
        transmitter = ami.Transmitter(self.library, self.row.setting, impulse / step, step, model.ui)
        equalised = transmitter.impulse()[0] * step
        stimulus = ami.stimulus(victim_bits, per_ui, model.parameters.dcd / step)
        size = stimulus.size + impulse.size

        # Two quiet UI after the bits hold the last post-cursor, which GetWave would otherwise
        # cut at the end of its input. The record is then as long as txmodel.waveform's.
        quiet = np.concatenate([stimulus, np.zeros(2 * per_ui)])
        pad = self.row.transition * transmitter.wave(quiet)
        far = fftconvolve(pad, impulse)[:size]
        through_init = self.row.transition * fftconvolve(quiet, equalised)[:size]
        self.mismatch = float(np.max(np.abs(far - through_init)))
        return far


def ami_model(corner, folder, run, design, setting):
    """The parameter file of the model at this corner, and the AMI model built from it."""
    folder = Path(folder)
    table = amiparams.rows(run.model)
    path = amiparams.write(folder / "sst_tx_taps.txt", corner, table,
                           f"the lane bench at {corner} ({design.source}, codes {run.codes['pu']}/{run.codes['pd']})")
    library = ami.build(path, folder)
    row = table[setting]
    print(f"ami: {library.name} at setting {setting}, main {row.main:.4f}, post {row.post:.4f} "
          f"delayed {row.delay:.3f} UI", file=sys.stderr)
    return AmiLane(library, row)


# Lane

def lane_run(corner, folder, design, drive, timing, vdd, compare=COMPARE_BITS,
             aggressor_phase=AGGRESSOR_PHASE, plot=None, model=None, ami=None):
    """The lane at the drive's setting, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_file(corner, folder)
    window = range(max(timing.latency - LATENCY_WINDOW, 0), timing.latency + LATENCY_WINDOW + 2)
    first = window[-1]
    last = first + compare
    lead = lane_lead()
    origin = timing.word_edge - lead
    stop = origin + (last + 2) * UI

    # victim words, changing half a word away from the register clock edges
    words = int(np.ceil(stop / WORD)) + 1
    sent = prbs.prbs(VICTIM[0], 8 * words, VICTIM[1])
    boundaries = origin + (np.arange(words) - 0.5) * WORD
    data = [pwl(nrz(sent[i::8] * vdd, boundaries, PIN_EDGE)) for i in range(8)]

    # aggressors, synchronous with the victim's pad edges
    aggressors, patterns, first_edge = aggressor_sources(timing, aggressor_phase, int(np.ceil(stop / UI)) + 2,
                                                         int(round(lead / UI)))

    title = f"sst_tx lane, {corner}, setting {drive.setting}"
    text = deck(title, header, design, vdd, drive, data, aggressors, stop,
                ["v(far_p)", "v(far_n)", "v(txp)", "v(txn)", "v(agg1_p)", "v(agg1_n)"], "lane.txt",
                RELEASE - lead)
    waves, cpu = simulate(text, folder, "lane", "lane.txt", stop)
    reference = None
    if model is not None:
        reference = Reference(model, drive.setting, patterns, first_edge, ami)
    return analyse_lane(waves, sent, window, first, last, origin, timing, drive, cpu, plot=plot,
                        title=f"sst_tx lane, {design.source}, {corner}, setting {drive.setting}",
                        reference=reference)


def lane_lead():
    """LANE_LEAD, which must be a whole number of ckin periods inside the front run's reset."""
    periods = LANE_LEAD / CLOCK
    if abs(periods - round(periods)) > 1e-6 or not 0 <= LANE_LEAD < RELEASE:
        raise LaneError(f"lane lead {LANE_LEAD:.4g} s is not a whole number of {CLOCK:.4g} s periods "
                        f"inside the {RELEASE:.4g} s reset")
    return round(periods) * CLOCK


def aggressor_sources(timing, aggressor_phase, count, skip=0):
    """The (p, n) source pair of each aggressor, its symbols, and the time at which symbol 0
    leaves its source, aggressor_phase UI after the victim's pad edges. The sources are
    B-sources, which set no breakpoints. The patterns start skip symbols in, so that a deck
    started skip UI early meets the victim with the same symbols."""
    start = (timing.pad_phase + aggressor_phase) % 1.0 + 1.0
    edges = (start + np.arange(count) - 1) * UI
    sources, patterns = [], []
    for order, seed in AGGRESSORS:
        pattern = prbs.prbs(order, count + skip, seed)[skip:]
        patterns.append(pattern)
        positive = timing.common + (pattern * 2.0 - 1) * timing.source_swing / 4
        negative = timing.common - (pattern * 2.0 - 1) * timing.source_swing / 4
        sources.append((segment_lines.held_pwl(nrz(positive, edges, timing.source_ramp)),
                        segment_lines.held_pwl(nrz(negative, edges, timing.source_ramp))))
    return sources, patterns, (start - 1.0) * UI


def pad_alignment(time, pad, sent, window, first, last, origin):
    """Start of sent bit 0 at the pad, from the pad's own crossings and alignment."""
    crossing = bits.crossing_phase(time, pad, UI, origin, origin + first * UI, origin + last * UI)
    phase = (crossing + 0.5) % 1.0
    index = np.arange(last)
    received = bits.sample_bits(time, pad, origin + (index + phase) * UI)
    alignment = bits.align(sent, received, window, first, min_bits=min(bits.MIN_BITS, last - first))
    if alignment.inverted:
        raise LaneError("the pads carry the inverted stream")
    return origin + (alignment.latency + phase - 0.5) * UI


@dataclass
class Reference:
    """What the lane's far end is compared with: the model at the lane's setting and the AMI model."""
    model: txmodel.Model
    setting: int
    patterns: list
    first_edge: float
    ami: object = None


def bits_eye(model_time, value, responses, sent, bit_indices):
    """Eye of a far-end waveform of the run's bits, centred as the model centres its phase sweeps."""
    crossing = bits.crossing_phase(model_time, value, UI, 0.0, bit_indices[0] * UI, bit_indices[-1] * UI)
    middle = txmodel.centre(responses)
    centre = crossing + 0.5 + np.round((middle - (crossing + 0.5) * UI) / UI)
    return eye.measure(model_time, value, UI, bit_indices * UI + centre * UI, sent[bit_indices])


def model_eye(reference, waves, sent, bit_indices, pad_start):
    """The model's and the AMI model's far-end eyes for the lane's own victim and aggressor bits.

    pad_start is where sent bit 0 starts at the pad; the aggressors' phase is measured on
    their pads in the same run. Returns the model's eye, the AMI model's (None without one)
    and the aggressor phase.
    """
    responses = reference.model.responses(reference.setting)
    time = waves["time"]
    aggressor = waves["v(agg1_p)"] - waves["v(agg1_n)"]
    span = (time > pad_start + 4 * UI)
    victim_pad = waves["v(txp)"] - waves["v(txn)"]
    victim_phase = bits.crossing_phase(time[span], victim_pad[span], UI, pad_start, time[span][0], time[-1])
    aggressor_phase = bits.crossing_phase(time[span], aggressor[span], UI, pad_start, time[span][0], time[-1])
    delay = (aggressor_phase - victim_phase) % 1.0

    # aggressor symbol m leaves its source at first_edge + m UI and reaches its pad a few ps later
    offset = int(round((pad_start + delay * UI - reference.first_edge) / UI))
    if offset < 0:
        raise LaneError("the aggressor patterns start after the victim's first bit")
    count = int(bit_indices[-1]) + 8
    victim_bits = sent[:count]
    aggressor_bits = [pattern[offset:offset + count + 1] for pattern in reference.patterns]
    model_time, value = txmodel.waveform(responses, victim_bits, aggressor_bits, delay)
    measured = bits_eye(model_time, value, responses, sent, bit_indices)
    if reference.ami is None:
        return measured, None, delay

    # the victim through the AMI model and the channel, with the model's crosstalk of the same bits
    _, quiet = txmodel.waveform(responses, victim_bits, (), delay)
    crosstalk = value - quiet
    far = reference.ami.far_end(reference.model, victim_bits)
    if far.size < value.size:
        raise LaneError(f"the AMI far end holds {far.size} samples, the model's {value.size}")
    ami_eye = bits_eye(model_time, far[:value.size] + crosstalk, responses, sent, bit_indices)
    return measured, ami_eye, delay


def analyse_lane(waves, sent, window, first, last, origin, timing, drive, cpu, plot=None, title="",
                 reference=None):
    time = waves["time"]
    far = waves["v(far_p)"] - waves["v(far_n)"]
    index = np.arange(last)

    # sampling phase from the crossings, then alignment
    crossing = bits.crossing_phase(time, far, UI, origin, origin + first * UI, origin + last * UI)
    phase = (crossing + 0.5) % 1.0
    received = bits.sample_bits(time, far, origin + (index + phase) * UI)
    alignment = bits.align(sent, received, window, first, min_bits=min(bits.MIN_BITS, last - first))

    # eye over the compared bits, then the bits again at its best phase
    compared = np.arange(first, first + alignment.bits)
    centres = origin + (compared + phase) * UI
    measured = eye.measure(time, far, UI, centres, sent[compared - alignment.latency])
    phase += measured.phase - 0.5
    received = bits.sample_bits(time, far, origin + (index + phase) * UI)
    final = bits.align(sent, received, window, first, min_bits=min(bits.MIN_BITS, last - first))
    if final.latency != alignment.latency:
        raise LaneError(f"latency moved from {alignment.latency} to {final.latency} UI at the eye's best phase")

    if plot:
        eye.plot(plot, time, far, UI, centres, measured, f"{title}, {final.bits} bits compared")
    whole = int(np.floor(phase))
    figures = {
        "errors": final.errors,
        "bits": final.bits,
        "eye_height_mv": measured.height * 1e3,
        "eye_width_ui": measured.width,
        "latency_ui": final.latency + whole,
        "setting": drive.setting,
        "pu_code": drive.pu,
        "pd_code": drive.pd,
        "sample_phase_ui": phase - whole,
        "inverted": int(final.inverted),
        "pad_swing_mv": timing.swing * 1e3,
        "pad_edge_ps": timing.edge * 1e12,
        "aggressor_source_mv": timing.source_swing * 1e3,
        "aggressor_ramp_ps": timing.source_ramp * 1e12,
    }
    if reference is not None:
        pad = waves["v(txp)"] - waves["v(txn)"]
        pad_start = pad_alignment(time, pad, sent, window, first, last, origin)
        model, ami_eye, delay = model_eye(reference, waves, sent, compared - final.latency, pad_start)
        figures["model_eye_height_mv"] = model.height * 1e3
        figures["model_eye_width_ui"] = model.width
        figures["model_eye_error_pct"] = 100 * abs(model.height - measured.height) / abs(measured.height)
        if ami_eye is not None:
            figures["ami_eye_height_mv"] = ami_eye.height * 1e3
            figures["ami_eye_width_ui"] = ami_eye.width
            figures["ami_eye_error_pct"] = 100 * abs(ami_eye.height - measured.height) / abs(measured.height)
            figures["ami_init_getwave_mv"] = reference.ami.mismatch * 1e3
        figures["aggressor_phase_ui"] = delay
    figures["cpu_s"] = timing.cpu + cpu
    return figures


def report(figures, stream=sys.stdout):
    formats = {"errors": "d", "bits": "d", "latency_ui": "d", "setting": "d", "inverted": "d",
               "pu_code": "d", "pd_code": "d", "ngspice_runs": "d"}
    for name, value in figures.items():
        form = formats.get(name, ".4g")
        print(f"{name} = {value:{form}}", file=stream)


@dataclass
class ModelBench:
    folder: Path
    vdd: float
    blocks: Design
    timing: Timing
    own_step: tuple
    run: ModelRun


def model_bench(corner, folder, name="model", fixed_codes=False):
    """Codes, the front run, the block runs and the trained model at a corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    SPENT.clear()
    vdd = supply(corner)
    blocks = design(folder)
    if fixed_codes:
        found = {"pu": deemph.PU_CODE, "pd": deemph.PD_CODE, "cpu": 0.0}
        print(f"{name}: fixed codes {deemph.PU_CODE}/{deemph.PD_CODE}", file=sys.stderr)
    else:
        found = codes(corner, folder / "codes")

    # the front, step, channel and level runs side by side
    zero = drive(0, found["pu"], found["pd"], found.get("track"))
    (folder / "timing").mkdir(parents=True, exist_ok=True)
    runs = block_runs({**timing_tasks(corner, folder / "timing", blocks, vdd, zero),
                       **model_tasks(corner, folder / "model", blocks, found["pu"], found["pd"],
                                     track=found.get("track"))})
    timing = timing_of(corner, folder / "timing", blocks, runs)
    print(f"{name}: clk_ser at {timing.word_edge * 1e9:.3f} ns, first bit on the data line after "
          f"{timing.line_latency / UI:.2f} UI and at the pad after {timing.latency} UI, dcd "
          f"{timing.dcd * 1e12:.1f} ps, pad {timing.swing * 1e3:.0f} mVppd, {timing.edge * 1e12:.1f} ps",
          file=sys.stderr)
    model, _ = model_of(timing, blocks, runs)
    before = cpu_seconds()
    choice = train(model)
    spent("training", cpu_seconds() - before)
    model, choice, own_step = setting_model(corner, folder / "timing", blocks, model, choice,
                                            found["pu"], found["pd"], found.get("track"))
    return ModelBench(folder, vdd, blocks, timing, own_step, ModelRun(model, choice, found, 0.0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="block runs and the model, without the transistor lane (the model bench)")
    parser.add_argument("--setting", type=int, help="de-emphasis setting 0 to 16 (default: the model's)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/lane/CORNER)")
    parser.add_argument("--bits", type=int, default=COMPARE_BITS,
                        help=f"bits to compare (default {COMPARE_BITS}; under {bits.MIN_BITS} is a short run)")
    parser.add_argument("--aggressor-phase", type=float,
                        help="aggressor edges after the victim's pad edges, UI (default: the model's worst)")
    parser.add_argument("--fixed-codes", action="store_true",
                        help=f"codes {deemph.PU_CODE}/{deemph.PD_CODE} instead of zqcal's")
    parser.add_argument("--plot", help="write the lane's eye diagram to this PNG")
    parser.add_argument("--training-plot", help="write eye against setting to this PNG")
    parser.add_argument("--bathtub-plot", help="write the model's bathtub to this PNG")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / args.corner)
    name = "model" if args.model_only else "lane"
    try:
        bench = model_bench(args.corner, folder, name, args.fixed_codes)
        run = bench.run
        state_model(run)
        figures = model_figures(run)
        if args.training_plot:
            plot_training(args.training_plot, run, args.corner)
        if args.bathtub_plot:
            plot_bathtub(args.bathtub_plot, run, args.corner)
        if not args.model_only:
            choice = run.choice
            setting = choice.setting if args.setting is None else args.setting
            phase = choice.aggressor_phase if args.aggressor_phase is None else args.aggressor_phase
            chosen = drive(setting, run.codes["pu"], run.codes["pd"], run.codes.get("track"))
            timing = retime(args.corner, bench.folder / "timing", bench.blocks, bench.timing, chosen,
                            bench.own_step if setting == choice.setting else None)
            before = cpu_seconds()
            transmitter = ami_model(args.corner, bench.folder / "ami", run, bench.blocks, setting)
            spent("ami model", cpu_seconds() - before)
            lane = lane_run(args.corner, bench.folder / "lane", bench.blocks, chosen, timing, bench.vdd,
                            compare=args.bits, aggressor_phase=phase,
                            plot=args.plot or bench.folder / "eye.png", model=run.model, ami=transmitter)
            figures = {**{f"model_{key}": value for key, value in figures.items()}, **lane}
            if lane["inverted"]:
                print("lane: the received stream is inverted", file=sys.stderr)
    except (RuntimeError, ValueError, OSError, KeyError, ImportError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    figures.update(spent_figures(None if args.model_only else "lane"))
    figures["cpu_s"] = cpu_seconds()
    figures["ngspice_runs"] = spice.run_count()
    report(figures)
    return 0


# Plots

def plot_training(path, run, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settings = sorted(run.choice.by_setting)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(settings, [run.choice.by_setting[s] * 1e3 for s in settings], "o-", color="tab:blue")
    axes.axvline(run.choice.setting, color="tab:red", linewidth=0.8)
    axes.set_xlabel("de-emphasis setting")
    axes.set_ylabel("eye height at 1e-12 (mVppd)")
    axes.set_title(f"model training, {corner}, {run.model.parameters.source}, worst aggressor phase of each\n"
                   f"estimate with {txmodel.RANDOM_JITTER * 1e12:.1f} ps rms RJ and {txmodel.NOISE * 1e3:.0f} mV "
                   f"rms noise", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_bathtub(path, run, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stat = run.choice.statistical
    opened = stat.phases[stat.errors <= txmodel.TARGET]
    middle = (opened.min() + opened.max()) / 2 if opened.size else stat.phase
    phases = (stat.phases - middle) / UI
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogy(phases, np.clip(stat.errors, 1e-18, 1), color="tab:blue")
    axes.axhline(txmodel.TARGET, color="tab:red", linewidth=0.8)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase from the middle of the 1e-12 opening (UI)")
    axes.set_ylabel("bit error probability")
    axes.set_title(f"model bathtub, {corner}, setting {run.choice.setting}, aggressors "
                   f"{run.choice.aggressor_phase:.3g} UI late\nestimate with {txmodel.RANDOM_JITTER * 1e12:.1f} ps "
                   f"rms RJ and {txmodel.NOISE * 1e3:.0f} mV rms noise", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
