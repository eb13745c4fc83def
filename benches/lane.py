#!/usr/bin/env python3
"""sst_tx lane: PRBS7 through tx_top, the channel and two switching aggressors."""

import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import bits, eye, prbs, spice, wave  # noqa: E402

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
TIMING_WORD = 0x0F
CALIBRATION_SWING = 1.0

# The aggressor edges are placed half a UI after the victim's edges at the pad, so
# that their far-end crosstalk peaks on the victim's sampling instant.
AGGRESSOR_PHASE = 0.5

# run lengths in UI
TIMING_LATENCY = 24
LATENCY_WINDOW = 6
COMPARE_BITS = 140
MAX_STEP = 20e-12

# Setting used until the model picks the best one
DEFAULT_SETTING = 8

BLOCKS = [ROOT / "spice" / "tx_ser8.spice", ROOT / "spice" / "tx_driver.spice",
          ROOT / "spice" / "tx_top.spice"]
CHANNEL = ROOT / "channel" / "channel.spice"

SEGMENTS = ("s15", "s8", "s4", "s2a", "s2b", "s1")
TOP_PORTS = (["ckin_p", "ckin_n", "por_n"] + [f"ser{i}" for i in range(8)] + ["clk_ser", "clk_word"]
             + [f"m{segment[1:]}_{i}" for segment in SEGMENTS for i in range(3)]
             + [f"pu{i}" for i in range(6)] + [f"pd{i}" for i in range(6)]
             + ["drv_en", "txp", "txn", "vdd", "vddtx", "vss"])


class LaneError(RuntimeError):
    pass


@dataclass
class Design:
    files: list
    channel: Path
    netlist: Path = None
    source: str = "schematic"


@dataclass
class Drive:
    setting: int
    modes: dict
    pu: int
    pd: int

    def pins(self):
        levels = {"drv_en": 1}
        for segment in SEGMENTS:
            code = int(self.modes[segment])
            if not 0 <= code <= 4:
                raise LaneError(f"mode {code} of {segment} is not 0 to 4")
            for i in range(3):
                levels[f"m{segment[1:]}_{i}"] = (code >> i) & 1
        for name, code in (("pu", self.pu), ("pd", self.pd)):
            if not 0 <= int(code) < 64:
                raise LaneError(f"{name} code {code} is not 0 to 63")
            for i in range(6):
                levels[f"{name}{i}"] = (int(code) >> i) & 1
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
    source = "signoff netlist" if os.environ.get("SIGNOFF_NETLIST") else "schematic"
    return Design(list(BLOCKS), CHANNEL, spice.netlist_file(cells, folder), source)


def drive(setting):
    """Mode pins for a de-emphasis setting and the fixed impedance codes."""
    from sst_tx import deemph
    return Drive(setting, deemph.modes(setting), deemph.PU_CODE, deemph.PD_CODE)


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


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


def deck(title, header, design, vdd, drive, data, aggressors, stop, probes, output):
    """Lane deck text. data holds the eight register D sources; aggressors is None for quiet
    aggressor lines or a pair of (p, n) PWL sources."""
    lines = [f"* {title}", f".include {Path(header).resolve()}"]
    if design.netlist is not None:
        lines.append(f".include {Path(design.netlist).resolve()}")
    netlist_text = Path(design.netlist).read_text() if design.netlist is not None else ""
    if ".subckt sg13g2_dfrbp_1" not in netlist_text.lower():
        lines.append(f".include {spice.STDCELLS}")
    lines += [f".include {Path(path).resolve()}" for path in design.files + [design.channel]]

    # supplies
    lines += ["", f"vvdd vdd 0 {vdd}", f"vvddtx vddtx 0 {vdd}", "vvss vss 0 0"]

    # bench clock and reset
    high = CLOCK / 2 - CLOCK_EDGE
    lines += [
        "",
        f"vckp ckp_src 0 PULSE(0 {vdd} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK})",
        f"vckn ckn_src 0 PULSE({vdd} 0 {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK})",
        f"rckp ckp_src ckin_p {SOURCE_OHM}",
        f"rckn ckn_src ckin_n {SOURCE_OHM}",
        f"vpor por_src 0 PWL(0 0 {RELEASE} 0 {RELEASE + PIN_EDGE} {vdd})",
        f"rpor por_src por_n {PIN_OHM}",
        f"rporreg por_src por_reg {PIN_OHM}",
    ]

    # static pins
    lines += ["", f"vpinhi pin_hi 0 {vdd}", "vpinlo pin_lo 0 0"]
    for pin, level in drive.pins().items():
        lines.append(f"r{pin} {'pin_hi' if level else 'pin_lo'} {pin} {PIN_OHM}")

    # RTL output register and its clock tree
    lines += [
        "",
        "xtreeroot ck_tree clk_ser vdd vss sg13g2_buf_4",
        "xtreea ck_reg_a ck_tree vdd vss sg13g2_buf_4",
        "xtreeb ck_reg_b ck_tree vdd vss sg13g2_buf_4",
        "xwordtree ck_word_tree clk_word vdd vss sg13g2_buf_4",
    ]
    for i in range(8):
        clock = "ck_reg_a" if i < 4 else "ck_reg_b"
        lines += [
            f"xreg{i} ser{i} ser{i}_n {clock} d{i} por_reg vdd vss sg13g2_dfrbp_1",
            f"vd{i} d{i}_src 0 {data[i]}",
            f"rd{i} d{i}_src d{i} {PIN_OHM}",
        ]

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
        for index, (positive, negative) in enumerate(aggressors, start=1):
            lines += [
                f"va{index}p agg{index}_src_p 0 {positive}",
                f"va{index}n agg{index}_src_n 0 {negative}",
                f"ra{index}p agg{index}_src_p agg{index}_p {SOURCE_OHM}",
                f"ra{index}n agg{index}_src_n agg{index}_n {SOURCE_OHM}",
            ]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 {MAX_STEP}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name, output, stop):
    """Run a deck and load its waveform, which must reach the stop time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    data = wave.load(Path(folder) / output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise LaneError(f"{name} ended at {data['time'][-1]:.4g} s before {stop:.4g} s")
    return data, cpu


def timing_run(corner, folder, design, vdd, drive):
    """Short run of tx_top at setting 0 with one constant word: the clk_ser phase at the
    register after reset, the first bit's latency, and the pad's swing, edge and phase."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_file(corner, folder)
    data = [f"DC {vdd if (TIMING_WORD >> i) & 1 else 0}" for i in range(8)]
    stop = RELEASE + 2 * WORD + (TIMING_LATENCY + 17) * UI
    text = deck(f"sst_tx lane timing, {corner}", header, design, vdd, drive, data, None,
                stop, ["v(ck_reg_a)", "v(txp)", "v(txn)"], "timing.txt")
    waves, cpu = simulate(text, folder, "timing", "timing.txt", stop)
    return calibrate(corner, folder, design, analyse_timing(waves, vdd, cpu))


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
        slowing = max(edge ** 2 - source ** 2, 0.0)
        ramp = np.sqrt(max(target ** 2 - slowing, (0.3 * target) ** 2)) / 0.6
        if abs(edge - target) < 0.01 * target:
            break
    else:
        raise LaneError(f"aggressor edge {edge:.3g} s at the pad after {runs} runs, not {target:.3g} s")
    timing.source_swing = CALIBRATION_SWING * timing.swing / (high - low)
    timing.source_ramp = source / 0.6
    return timing


def word_pattern(time, pad, first):
    """Crossings, settled levels and mean 20-80% edge of the timing word at a pad."""
    every = wave.crossings(time, pad, 0.0)
    every = every[(every >= first - UI / 4) & (every <= first + 16.5 * UI)]
    if every.size < 5:
        raise LaneError(f"{every.size} pad crossings in two words after the first bit, fewer than 5")
    runs = np.diff(every) / UI
    if np.any(np.abs(runs - 4) > 0.25):
        raise LaneError(f"pad runs of {runs.min():.2f} to {runs.max():.2f} UI, not 4 (word 0x{TIMING_WORD:02X})")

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


def analyse_timing(waves, vdd, cpu=0.0):
    time = waves["time"]

    # clk_ser at the register
    edges = wave.crossings(time, waves["v(ck_reg_a)"], vdd / 2, +1)
    edges = edges[edges > RELEASE]
    if edges.size < 3:
        raise LaneError(f"{edges.size} clk_ser edges at the register after reset, fewer than 3")
    periods = np.diff(edges)
    if np.any(np.abs(periods - WORD) > 0.02 * WORD):
        raise LaneError(f"clk_ser period {periods.min():.4g} to {periods.max():.4g} s, not {WORD:.4g} s")
    word_edge = float(edges[0])

    # First bit at the pad. The serializer can send stale bits from reset ahead of the
    # all-zero word that the register held at its first edge, and the word pattern is
    # never low for more than four UI, so the first bit is the last rising edge after
    # five low UI.
    pad = waves["v(txp)"] - waves["v(txn)"]
    rising = wave.crossings(time, pad, 0.0, +1)
    rising = [at for at in rising[rising > word_edge]
              if np.all(pad[(time >= at - 5 * UI) & (time < at - UI / 2)] < 0)]
    if not rising:
        raise LaneError("no data at the pad after reset")
    first = float(rising[-1])
    latency = int(round((first - word_edge) / UI))

    every, high, low, edge = word_pattern(time, pad, first)
    span = (time >= every[0]) & (time <= every[-1])
    common = float(((waves["v(txp)"] + waves["v(txn)"]) / 2)[span].mean())
    phase = bits.crossing_phase(time, pad, UI, 0.0, every[0] - UI / 2, every[-1] + UI / 2, minimum=4)
    return Timing(word_edge, latency, phase, high - low, edge, common, cpu)


def lane_run(corner, folder, design, drive, timing, vdd, compare=COMPARE_BITS,
             aggressor_phase=AGGRESSOR_PHASE, plot=None):
    """The lane at the drive's setting, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_file(corner, folder)
    window = range(max(timing.latency - LATENCY_WINDOW, 0), timing.latency + LATENCY_WINDOW + 1)
    first = window[-1]
    last = first + compare
    stop = timing.word_edge + (last + 2) * UI
    origin = timing.word_edge

    # victim words, changing half a word away from the register clock edges
    words = int(np.ceil(stop / WORD)) + 1
    sent = prbs.prbs(VICTIM[0], 8 * words, VICTIM[1])
    boundaries = origin + (np.arange(words) - 0.5) * WORD
    data = [pwl(nrz(sent[i::8] * vdd, boundaries, PIN_EDGE)) for i in range(8)]

    # aggressors, synchronous with the victim's pad edges
    start = (timing.pad_phase + aggressor_phase) % 1.0 + 1.0
    count = int(np.ceil(stop / UI)) + 2
    aggressors = []
    for order, seed in AGGRESSORS:
        pattern = prbs.prbs(order, count, seed).astype(float) * 2 - 1
        edges = (start + np.arange(count) - 1) * UI
        positive = timing.common + pattern * timing.source_swing / 4
        negative = timing.common - pattern * timing.source_swing / 4
        aggressors.append((pwl(nrz(positive, edges, timing.source_ramp)),
                           pwl(nrz(negative, edges, timing.source_ramp))))

    title = f"sst_tx lane, {corner}, setting {drive.setting}"
    text = deck(title, header, design, vdd, drive, data, aggressors, stop,
                ["v(far_p)", "v(far_n)", "v(txp)", "v(txn)", "v(agg1_p)", "v(agg1_n)"], "lane.txt")
    waves, cpu = simulate(text, folder, "lane", "lane.txt", stop)
    return analyse_lane(waves, sent, window, first, last, origin, timing, drive, cpu,
                        plot=plot, title=f"sst_tx lane, {design.source}, {corner}, setting {drive.setting}")


def analyse_lane(waves, sent, window, first, last, origin, timing, drive, cpu, plot=None, title=""):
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
    return {
        "errors": final.errors,
        "bits": final.bits,
        "eye_height_mv": measured.height * 1e3,
        "eye_width_ui": measured.width,
        "latency_ui": final.latency + whole,
        "setting": drive.setting,
        "sample_phase_ui": phase - whole,
        "inverted": int(final.inverted),
        "pad_swing_mv": timing.swing * 1e3,
        "pad_edge_ps": timing.edge * 1e12,
        "aggressor_source_mv": timing.source_swing * 1e3,
        "aggressor_ramp_ps": timing.source_ramp * 1e12,
        "cpu_s": timing.cpu + cpu,
    }


def report(figures, stream=sys.stdout):
    formats = {"errors": "d", "bits": "d", "latency_ui": "d", "setting": "d", "inverted": "d"}
    for name, value in figures.items():
        form = formats.get(name, ".4g")
        print(f"{name} = {value:{form}}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setting", type=int, default=DEFAULT_SETTING,
                        help=f"de-emphasis setting 0 to 16 (default {DEFAULT_SETTING})")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/lane/CORNER_sSETTING)")
    parser.add_argument("--bits", type=int, default=COMPARE_BITS,
                        help=f"bits to compare (default {COMPARE_BITS}; under {bits.MIN_BITS} is a short run)")
    parser.add_argument("--aggressor-phase", type=float, default=AGGRESSOR_PHASE,
                        help="aggressor edges after the victim's pad edges, UI")
    parser.add_argument("--plot", help="write the eye diagram to this PNG")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "lane" / f"{args.corner}_s{args.setting}")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        vdd = supply(args.corner)
        blocks = design(folder)
        timing = timing_run(args.corner, folder / "timing", blocks, vdd, drive(0))
        print(f"timing: clk_ser at {timing.word_edge * 1e9:.3f} ns, first bit after "
              f"{timing.latency} UI, pad {timing.swing * 1e3:.0f} mVppd, "
              f"{timing.edge * 1e12:.1f} ps, {timing.cpu:.0f} s CPU", file=sys.stderr)
        figures = lane_run(args.corner, folder, blocks, drive(args.setting), timing, vdd,
                           compare=args.bits, aggressor_phase=args.aggressor_phase, plot=args.plot)
    except (RuntimeError, ValueError, OSError, KeyError, ImportError, subprocess.TimeoutExpired) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    if figures["inverted"]:
        print("lane: the received stream is inverted", file=sys.stderr)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
