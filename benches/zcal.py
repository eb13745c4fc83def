#!/usr/bin/env python3
"""sst_tx zcal: the ZQ loop closed on tx_cal with the zqcal RTL, then each pad's impedance."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import deemph, drivestate, parallel, spice, trackcheck, zcal  # noqa: E402

CAL_CELLS = ("tx_replica", "tx_zqref", "tx_comp")
CAL = ROOT / "spice" / "tx_cal.spice"
RTL = ROOT / "rtl" / "zqcal.sv"
SEQ = ROOT / "rtl" / "seq.sv"
WRAPPER = ROOT / "benches" / "zcal_top.sv"

CAL_PORTS = (["rep_en", "rep_step", "rep_shunt", "rep_bound", "comp_swap"] + [f"rep_pu{i}" for i in range(6)]
             + [f"rep_pd{i}" for i in range(6)] + ["comp_clk", "comp_out", "zq_pu", "zq_pd", "vdd", "vddtx", "vss"])
STATIC_PINS = (["rep_en", "rep_step", "rep_shunt", "rep_bound", "comp_swap"] + [f"rep_pu{i}" for i in range(6)]
               + [f"rep_pd{i}" for i in range(6)])

# The reference resistors are external precision parts on the bench, modelled as
# plain resistors with no temperature coefficient.
R_REF = 600.0
ZQ_PAD_CAP = 200e-15

# pins driven by RTL flops, through their wire and output resistance
PIN_OHM = 1000
PIN_EDGE = 100e-12

# clk_word and the reset made in zcal_top, passed to it as parameters
HALF_PERIOD = 3.2e-9
RESET_CYCLES = 4

# comp_clk is clk_word (6.4 ns) divided by 8 in zqcal
COMP_PERIOD = 8 * 2 * HALF_PERIOD
LOOP_LIMIT = 40e-6
MAX_STEP = 5e-9

# Half of clk_word. The comp_clk edges set the steps, so a longer maximum step (6.4 to
# 25.6 ns) took as many Newton iterations or more in the loop at tt.
LOOP_STEP = HALF_PERIOD
# A loop that meets a time reversal with every solver runs once more on quarter steps.
FINE_LOOP_STEP = LOOP_STEP / 4

# comparator offset: a coarse staircase and then a fine one around its threshold
COARSE_MV = 24.0
FINE_MV = 3.2
STAIR = 16


# ngspice now and then stops on a step too small while a comparator regenerates from
# near balance, with either integration method, on a node far from the comparator. In
# the loop it can also reject a step after Icarus has run past it, which the Icarus shim
# reports as a time reversal. The same deck is then run again with the other method, and
# at last with a tighter charge tolerance, which takes about four times as long.
RETRY_CAUSES = ("timestep too small", "time reversal")
LOOP_SOLVERS = ("method=trap", "method=gear", "method=gear chgtol=1e-16")
OFFSET_SOLVERS = ("method=gear", "method=trap", "method=gear chgtol=1e-16")


class BenchError(RuntimeError):
    pass


def simulate(text, folder, name, solvers, retries):
    """Run a deck with the first solver options that finish; retries counts the extra runs."""
    for attempt, options in enumerate(solvers):
        try:
            return spice.run(text.replace(".option solver", f".option {options}"), folder, name)
        except spice.SimulationError as error:
            message = str(error).lower()
            cause = next((cause for cause in RETRY_CAUSES if cause in message), None)
            if cause is None or attempt == len(solvers) - 1:
                raise
            retries.append(f"{name} stopped on {cause} with {options}")


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


def output_supply(vdd):
    """vddtx of the run: where a row sets it apart from vdd (drivestate.output_supply), else vdd."""
    vddtx = drivestate.output_supply()
    return vdd if vddtx is None else vddtx


def nominal_taps(vdd, vddtx):
    """The comparators' taps as tx_zqref makes them: 3/4 of vddtx and 1/4 of vdd."""
    return 0.75 * vddtx, 0.25 * vdd


def cal_lines(header, netlist, vdd, vddtx, ref_pu, ref_pd):
    """tx_cal with its supplies, ZQ pads and reference resistors.

    Every deck of a run instantiates tx_cal first and alone among the
    subcircuits, so a mismatch sample draws the same devices in each deck.
    """
    return [
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {CAL}",
        f"vvdd vdd 0 dc {vdd:.6g}",
        f"vvddtx vddtx 0 dc {vddtx:.6g}",
        "vvss vss 0 0",
        "xcal " + " ".join(CAL_PORTS) + " tx_cal",
        f"cpadpu zq_pu 0 {ZQ_PAD_CAP:.4g}",
        f"cpadpd zq_pd 0 {ZQ_PAD_CAP:.4g}",
        f"vrefpu refpu 0 {ref_pu}",
        f"rrefpu zq_pu refpu {R_REF:.6g}",
        f"vrefpd refpd 0 {ref_pd}",
        f"rrefpd zq_pd refpd {R_REF:.6g}",
        "crtl comp_out 0 5f",
    ]


def static_sources(vdd, levels):
    lines = []
    for pin in STATIC_PINS:
        lines += [f"vs_{pin} {pin}_src 0 dc {vdd * levels.get(pin, 0):.6g}", f"rs_{pin} {pin}_src {pin} {PIN_OHM}"]
    return lines


def code_levels(name, code):
    return {f"rep_{name}{bit}": (code >> bit) & 1 for bit in range(6)}


def read_rows(path, width):
    """Rows of numbers that a deck echoed into a file, each with its tag first.

    width, where given, is the count of numbers every row must hold.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise BenchError(f"{path}: unreadable row {line!r}") from error
        if width is not None and len(values) != width:
            raise BenchError(f"{path}: row {line!r} has {len(values)} values, not {width}")
        rows[words[0]] = values
    return rows


# Loop

def compile_rtl(folder, rtl):
    if not Path(rtl).exists():
        raise BenchError(f"{rtl} is missing, so the loop can't be closed")
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    if not SEQ.exists():
        raise BenchError(f"{SEQ} is missing, so the bring-up can't run")
    vvp = Path(folder) / "zcal_top.vvp"
    parameters = [f"-Pzcal_top.HALF_PERIOD_NS={HALF_PERIOD * 1e9:.6g}", f"-Pzcal_top.RESET_CYCLES={RESET_CYCLES}"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "zcal_top", *parameters, str(WRAPPER),
                             str(SEQ), str(rtl)], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    return vvp


def rtl_edges(stop):
    """Times up to stop at which zcal_top's outputs can change.

    The registers take their reset values on the first rising edge of clk_word. seq starts
    zqcal on the third rising edge after the reset, and from then on zqcal's outputs change only
    together with comp_clk, which toggles every four clk_word periods. seq turns the driver on
    16 periods after done, on a comp_clk edge too (zcal_top's REPLICA_OFF_CYCLES).
    """
    first = (2 * RESET_CYCLES + 5) * HALF_PERIOD
    if not (isinstance(stop, (int, float)) and math.isfinite(stop) and stop >= first):
        raise BenchError(f"the loop must run past the first comp_clk edge at {first:.4g} s, not to {stop!r}")
    count = int((stop - first) // (COMP_PERIOD / 2)) + 1
    return [HALF_PERIOD] + [first + index * COMP_PERIOD / 2 for index in range(count)]


def edge_source(times):
    """A source on a node of its own with a corner at each of times, so that a time step ends there."""
    if not times or any(not b > a for a, b in zip([0.0] + list(times), times)):
        raise BenchError("edge times must be positive and rising")
    points = ["0 0"] + [f"{time:.10g} {(index + 1) % 2}" for index, time in enumerate(times)]
    return [f"vrtl_edge rtl_edge 0 pwl({' '.join(points)})", "rrtl_edge rtl_edge 0 1meg"]


def loop_deck(corner, header, netlist, vdd, vddtx, vvp, step=LOOP_STEP):
    lines = [f"sst_tx zcal loop, {corner}"] + cal_lines(header, netlist, vdd, vddtx, "dc 0", f"dc {vdd:.6g}")

    # clk_word, reset and start come from the Verilog wrapper
    lines += [
        f'.model zq_rtl d_cosim simulation="ivlng" sim_args=["{vvp.resolve()}"]',
    ]
    analog = ["comp_clk", "rep_en", "rep_step", "comp_swap", "rep_shunt", "rep_bound"]
    analog += [f"rep_pu{bit}" for bit in range(5, -1, -1)] + [f"rep_pd{bit}" for bit in range(5, -1, -1)]
    readback = [f"pu{bit}" for bit in range(5, -1, -1)] + [f"pd{bit}" for bit in range(5, -1, -1)]
    readback += ["track1", "track0", "done", "fail", "drv_en", "finished"]
    outputs = [f"{name}_d" for name in analog + readback]
    lines += [
        f".model zq_in adc_bridge in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=10p fall_delay=10p",
        "ain [comp_out] [comp_d] zq_in",
        "artl [comp_d] [" + " ".join(outputs) + "] zq_rtl",
        f".model zq_out dac_bridge out_low=0 out_high={vdd:.6g} t_rise={PIN_EDGE:.3g} t_fall={PIN_EDGE:.3g}",
        "aout [" + " ".join(outputs) + "] [" + " ".join(f"{name}_o" for name in analog + readback) + "] zq_out",
    ]
    lines += [f"r{name} {name}_o {name} {PIN_OHM}" for name in analog]
    lines += [f"r{name} {name}_o 0 1meg" for name in readback]

    # d_cosim sees an RTL output only once a step has passed it, and then delays the output
    # or cuts the step short and takes it again. Without a breakpoint on each output the loop
    # at slow and 105 C stopped on a step too small at a comp_clk edge with every solver.
    lines += edge_source(rtl_edges(LOOP_LIMIT))

    # run until the driver is on or zqcal failed, and read the driver codes it copied
    names = [f"{name}_o" for name in readback]
    control = [".option solver", ".control", "set num_threads=1",
               f"stop when v(finished_o) > {vdd / 2:.4g}",
               f"tran 20p {LOOP_LIMIT:.4g} 0 {step:.3g}",
               "let last = length(time) - 1",
               "let end_time = time[last]",
               'echo "loop $&end_time" > loop.txt']
    for name in names:
        control.append(f"let {name}_end = v({name})[last]")
    control.append('echo "levels ' + " ".join(f"$&{name}_end" for name in names) + '" >> loop.txt')
    control += ["wrdata loop_pins.txt v(zq_pu) v(zq_pd) v(xcal.tap_hi) v(xcal.tap_lo) v(rep_step) v(rep_en)",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n", readback


def run_loop(corner, folder, header, netlist, vdd, vddtx, rtl, retries):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_rtl(folder, rtl)
    text, readback = loop_deck(corner, header, netlist, vdd, vddtx, vvp)
    try:
        simulate(text, folder, "loop", LOOP_SOLVERS, retries)
    except spice.SimulationError as error:
        if "time reversal" not in str(error).lower():
            raise
        retries.append(f"loop stopped on time reversal with every solver, run again on {FINE_LOOP_STEP:.3g} s steps")
        text, readback = loop_deck(corner, header, netlist, vdd, vddtx, vvp, FINE_LOOP_STEP)
        simulate(text, folder, "loop", LOOP_SOLVERS[-1:], retries)
    rows = read_rows(folder / "loop.txt", None)
    if "loop" not in rows or len(rows["loop"]) != 1:
        raise BenchError("the loop deck wrote no end time")
    if "levels" not in rows or len(rows["levels"]) != len(readback):
        raise BenchError("the loop deck wrote no read-back levels")
    end = rows["loop"][0]
    bits = {name: int(value > vdd / 2) for name, value in zip(readback, rows["levels"])}
    pu = sum(bits[f"pu{bit}"] << bit for bit in range(6))
    pd = sum(bits[f"pd{bit}"] << bit for bit in range(6))
    track = 2 * bits["track1"] + bits["track0"]
    if not bits["finished"]:
        raise BenchError(f"the driver neither came on nor did zqcal fail within {LOOP_LIMIT * 1e6:.0f} us")
    if track >= len(deemph.TRACKS):
        raise BenchError(f"zqcal ended on track {track}, which does not exist")
    return {"pu": pu, "pd": pd, "track": deemph.TRACKS[track], "done": bits["done"], "fail": bits["fail"],
            "driver_on": bits["drv_en"], "loop_us": end * 1e6}


# Replica legs at the codes found

def run_legs(corner, folder, header, netlist, vdd, vddtx, pu, pd):
    """Pin voltages of both copies at the codes found and one code above, and the shunt step.

    The shunt rows (sh0 against the weak bound, sh1 against the strong one) hold both pins, the
    bound on tap_hi and the current through the shunt copy's gate.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"sst_tx zcal replica legs, {corner}"] + cal_lines(header, netlist, vdd, vddtx, "dc 0", f"dc {vdd:.6g}")
    lines += static_sources(vdd, {"rep_en": 1})
    lines += ["vs_clk comp_clk 0 0"]
    control = [".control", "set num_threads=1", 'echo "# legs" > legs.txt']
    points = []
    for name, step, code in (("pu", 0, pu), ("pd", 1, pd)):
        control.append(f"alter vs_rep_step dc = {vdd * step:.6g}")
        for offset in (0, 1):
            value = min(code + offset, 63)
            for pin, level in code_levels(name, value).items():
                control.append(f"alter vs_{pin} dc = {vdd * level:.6g}")
            control.append("op")
            tag = f"{name}{offset}"
            control.append(f'echo "{tag} $&v(zq_{name}) $&v(xcal.tap_hi) $&v(xcal.tap_lo)" >> legs.txt')
            points.append(tag)
        for pin in code_levels(name, 0):
            control.append(f"alter vs_{pin} dc = 0")

    # shunt step on both codes found
    control.append("alter vs_rep_step dc = 0")
    control.append(f"alter vs_rep_shunt dc = {vdd:.6g}")
    for name, code in (("pu", pu), ("pd", pd)):
        for pin, level in code_levels(name, code).items():
            control.append(f"alter vs_{pin} dc = {vdd * level:.6g}")
    for bound in (0, 1):
        control.append(f"alter vs_rep_bound dc = {vdd * bound:.6g}")
        control.append("op")
        control.append("let i_gate = abs(@n.xcal.xrep.xmsn.nsg13_lv_nmos[ids])"
                       " + abs(@n.xcal.xrep.xmsp.nsg13_lv_pmos[ids])")
        control.append(f'echo "sh{bound} $&v(zq_pu) $&v(zq_pd) $&v(xcal.tap_hi) $&i_gate" >> legs.txt')
    control += [".endc", ".end"]
    spice.run("\n".join(lines + control) + "\n", folder, "legs")
    rows = read_rows(folder / "legs.txt", None)
    missing = [tag for tag in points if tag not in rows or len(rows[tag]) != 3]
    missing += [tag for tag in ("sh0", "sh1") if tag not in rows or len(rows[tag]) != 4]
    if missing:
        raise BenchError(f"no leg voltages for {missing}")
    return rows


def bridge_ratio(pin_pu, shunt_pu, shunt_pd, gate_amp, vddtx, r_ref=R_REF):
    """Shunt copy over the calibrated pull-up copy, in the replica's own reading.

    pin_pu is zq_pu in the pull-up step at the code found (copy from vddtx against r_ref
    alone), shunt_pu and shunt_pd the pins in the shunt step and gate_amp the current through
    the shunt copy.
    """
    values = (pin_pu, shunt_pu, shunt_pd, gate_amp, vddtx)
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"bridge values {values} are not all numbers")
    if not 0 < pin_pu < vddtx or not 0 < shunt_pd < shunt_pu < vddtx or gate_amp <= 0:
        raise BenchError(f"bridge pins {pin_pu:.4g}, {shunt_pu:.4g}, {shunt_pd:.4g} V and "
                         f"{gate_amp:.4g} A are out of order")
    drive = (vddtx - pin_pu) * r_ref / pin_pu
    return (shunt_pu - shunt_pd) / gate_amp / drive


# Comparator offset

def stairs(center_mv, span_mv, count):
    return [center_mv + span_mv * (2 * index / (count - 1) - 1) for index in range(count)]


def offset_deck(corner, header, netlist, vdd, vddtx, levels_pu, levels_pd):
    """Both comparators on staircases of pin voltage, swap low and then high, replica off.

    levels_* hold (swap 0 steps, swap 1 steps) of pin minus nominal tap in mV.
    Each step holds for one comp_clk period and changes a quarter period after a rising
    comp_clk edge, while the latches hold their decisions.
    """
    count = len(levels_pu[0]) + len(levels_pu[1])

    # end where comp_clk starts to fall after the last decision
    stop = count * COMP_PERIOD + COMP_PERIOD / 2
    nominal_hi, nominal_lo = nominal_taps(vdd, vddtx)

    def staircase(nominal, steps):
        points = [(0.0, nominal + steps[0] * 1e-3)]
        for index, value in enumerate(steps):
            at = (index + 0.25) * COMP_PERIOD
            points += [(at, points[-1][1]), (at + 1e-9, nominal + value * 1e-3)]
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    ref_pu = staircase(nominal_hi, list(levels_pu[0]) + list(levels_pu[1]))
    ref_pd = staircase(nominal_lo, list(levels_pd[0]) + list(levels_pd[1]))
    lines = [f"sst_tx zcal comparator offset, {corner}"] + cal_lines(header, netlist, vdd, vddtx, ref_pu, ref_pd)
    lines += static_sources(vdd, {})

    # comp_clk high in the first half of each period from the second period on
    swap_at = (len(levels_pu[0]) + 0.25) * COMP_PERIOD
    lines += [
        f"vclk comp_clk_src 0 pulse(0 {vdd:.6g} {COMP_PERIOD:.6g} {PIN_EDGE:.3g} {PIN_EDGE:.3g} "
        f"{COMP_PERIOD / 2 - PIN_EDGE:.6g} {COMP_PERIOD:.6g})",
        f"rclk comp_clk_src comp_clk {PIN_OHM}",
    ]
    # KLU: 13.0 CPU s against 19.5 with the default solver for a coarse staircase at tt, 105 C,
    # with every recorded vector the same to 4 nV
    control = [".option solver", ".option klu", ".control", "set num_threads=1",
               f"alter vs_comp_swap pwl = [ 0 0 {swap_at:.6g} 0 {swap_at + PIN_EDGE:.6g} {vdd:.6g} ]",
               f"tran 20p {stop:.6g} 0 {MAX_STEP:.3g}",
               "wrdata offset.txt v(zq_pu) v(xcal.tap_hi) v(zq_pd) v(xcal.tap_lo) "
               "v(xcal.xcomp.q_hi) v(xcal.xcomp.q_lo)",
               "wrdata timing.txt v(comp_clk) v(xcal.xcomp.q_hi) v(xcal.xcomp.q_lo)",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def decisions(path, vdd, vddtx, count):
    """Pin-minus-tap difference in mV and decision of both comparators at each comp_clk edge.

    Returns, for "hi" and "lo", the differences, the decisions and the mean
    distance of the tap from its nominal (nominal_taps) in mV.
    """
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise BenchError(f"{path}: expected six vectors")
    time = data[:, 0]
    columns = {name: data[:, 2 * k + 1] for k, name in
               enumerate(("pu", "tap_hi", "pd", "tap_lo", "q_hi", "q_lo"))}
    nominal = dict(zip(("tap_hi", "tap_lo"), nominal_taps(vdd, vddtx)))
    result = {"hi": ([], [], []), "lo": ([], [], [])}
    for index in range(count):
        edge = (index + 1) * COMP_PERIOD
        before = np.searchsorted(time, edge - 0.2e-9) - 1
        after = np.searchsorted(time, edge + COMP_PERIOD / 4)
        if before < 0 or after >= time.size:
            raise BenchError(f"{path}: the run ends before decision {index}")
        for side, pin, tap, out in (("hi", "pu", "tap_hi", "q_hi"), ("lo", "pd", "tap_lo", "q_lo")):
            level = columns[out][after]
            if vdd * 0.2 < level < vdd * 0.8:
                raise BenchError(f"{path}: {out} at {level:.3g} V after decision {index}")
            result[side][0].append(1e3 * (columns[pin][before] - columns[tap][before]))
            result[side][1].append(int(level > vdd / 2))
            result[side][2].append(1e3 * (columns[tap][before] - nominal[tap]))
    return {side: (differences, outs, float(np.mean(errors)))
            for side, (differences, outs, errors) in result.items()}


def decision_delays(path, vdd):
    """Decision times in seconds of both comparators, from comp_clk to their latch outputs."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError(f"{path}: expected three vectors")
    try:
        return {side: zcal.decision_times(data[:, 0], data[:, 1], data[:, column], vdd)
                for side, column in (("hi", 3), ("lo", 5))}
    except zcal.MeasureError as error:
        raise BenchError(f"{path}: {error}") from error


def run_offset(corner, folder, header, netlist, vdd, vddtx, retries):
    """Offset and swap residual of both comparators, in mV.

    The staircases are set against the nominal taps, so the fine pass is moved
    by the tap's distance from nominal that the coarse pass saw. The longest
    decision time of each comparator over both passes comes back as well.
    """
    folder = Path(folder)
    centers = {"hi": (0.0, 0.0), "lo": (0.0, 0.0)}
    delays = {"hi": [], "lo": []}
    for name, span in (("coarse", COARSE_MV), ("fine", FINE_MV)):
        levels = {side: (stairs(centers[side][0], span, STAIR), stairs(centers[side][1], span, STAIR))
                  for side in centers}
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        simulate(offset_deck(corner, header, netlist, vdd, vddtx, levels["hi"], levels["lo"]), run, "offset",
                 OFFSET_SOLVERS, retries)
        found = decisions(run / "offset.txt", vdd, vddtx, 2 * STAIR)
        for side, times in decision_delays(run / "timing.txt", vdd).items():
            delays[side] += times
        thresholds = {}
        for side in ("hi", "lo"):
            differences, outs, tap_error = found[side]
            straight = zcal.threshold(differences[:STAIR], outs[:STAIR])
            swapped = zcal.threshold(differences[STAIR:], [1 - out for out in outs[STAIR:]])
            thresholds[side] = (straight, swapped)
            centers[side] = (straight + tap_error, swapped + tap_error)
    return {side: zcal.offsets(*thresholds[side]) for side in thresholds}, {
        side: max(times) for side, times in delays.items()}


def with_retries(function, *args):
    """function(*args, retries) and the retries it listed."""
    retries = []
    return function(*args, retries), retries


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, else build/zcal/CORNER)")
    parser.add_argument("--rtl", default=str(RTL), help="zqcal source")
    parser.add_argument("--temp", type=float, help="calibration temperature (default the corner's)")
    parser.add_argument("--zout-temp", type=float,
                        help="temperature of the impedance run (default the calibration temperature)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.BUILD / "zcal" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(args.corner)
    vddtx = output_supply(vdd)

    try:
        header = spice.header_at(args.corner, folder, args.temp)
        zout_temp = args.temp if args.zout_temp is None else args.zout_temp
        zout_header = spice.header_at(args.corner, folder, zout_temp)
        netlist = spice.netlist_file(CAL_CELLS + tuple(drivestate.driver_cells()), folder)

        # the loop beside the comparators' offset runs
        first = parallel.run({
            "loop": (with_retries, (run_loop, args.corner, folder / "loop", header, netlist, vdd, vddtx, args.rtl),
                     {}),
            "offset": (with_retries, (run_offset, args.corner, folder / "offset", header, netlist, vdd, vddtx), {}),
        })
        loop, retries = first["loop"][0]
        (offset, decision), more = first["offset"][0]
        retries += more
        pu, pd = loop["pu"], loop["pd"]

        # then every reading at the codes found
        driver = drivestate.setup(args.corner, folder / "impedance")
        driver.header = Path(zout_header)
        readings = parallel.run({
            "legs": (run_legs, (args.corner, folder / "legs", header, netlist, vdd, vddtx, pu, pd), {}),
            "impedance": (drivestate.pad_impedance, (args.corner, folder / "impedance", pu, pd),
                          {"setup_": driver, "options": drivestate.HELD_OPTIONS}),
            "s8": (trackcheck.s8_states, (args.corner, folder / "s8", driver, pu, pd), {"options": drivestate.HELD_OPTIONS}),
        })
        legs = readings["legs"][0]
        impedance = readings["impedance"][0]
        s8_ratio = trackcheck.shunt_ratio(*readings["s8"][0], driver.vddtx)
        replica_ratio = bridge_ratio(legs["pu0"][0], legs["sh0"][0], legs["sh0"][1], legs["sh0"][3], vddtx)

        pad_pu, zout_pu = zcal.worst(impedance, "pu")
        pad_pd, zout_pd = zcal.worst(impedance, "pd")
        pu_pins = {pu: legs["pu0"][0], pu + 1: legs["pu1"][0]}
        pd_pins = {pd: legs["pd0"][0], pd + 1: legs["pd1"][0]}
        lsb_pu = zcal.lsb_pct(pu_pins, pu, vddtx, R_REF, "pu") if pu < 63 else float("nan")
        lsb_pd = zcal.lsb_pct(pd_pins, pd, vdd, R_REF, "pd") if pd < 63 else float("nan")
    except (BenchError, spice.SimulationError, zcal.MeasureError, drivestate.StateError,
            trackcheck.CheckError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        return 1

    source = "signoff netlist" if os.environ.get("SIGNOFF_NETLIST") else "schematic"
    temps = ""
    if args.temp is not None or args.zout_temp is not None:
        temps = f", calibrated at {spice.header_temp(header)} C, impedance at {spice.header_temp(zout_header)} C"
    print(f"zcal {args.corner}{temps}, vdd {vdd:g} V, vddtx {vddtx:g} V, {source}: bring-up on tx_cal in "
          f"{loop['loop_us']:.2f} us, driver {'on' if loop['driver_on'] else 'off'}, impedance on tx_driver "
          f"with the pads held at 50 ohm to vddtx/2")
    print(f"shunt step: {loop['track']} track, zq_pu {legs['sh0'][0]:.4f} V against bounds "
          f"{legs['sh0'][2]:.4f} V (weak) and {legs['sh1'][2]:.4f} V (strong)")
    for retry in retries:
        print(f"{retry}, run again")
    figures = {
        "zout_pu_ohm": zout_pu, "zout_pd_ohm": zout_pd,
        "zout_pu_txp_ohm": impedance["txp_pu"], "zout_pu_txn_ohm": impedance["txn_pu"],
        "zout_pd_txp_ohm": impedance["txp_pd"], "zout_pd_txn_ohm": impedance["txn_pd"],
        "worst_pu_is_txn": int(pad_pu == "txn"), "worst_pd_is_txn": int(pad_pd == "txn"),
        "pu_code": pu, "pd_code": pd, "done": loop["done"], "fail": loop["fail"], "driver_on": loop["driver_on"],
        "track": deemph.TRACKS.index(loop["track"]), "shunt_to_drive": s8_ratio,
        "replica_shunt_to_drive": replica_ratio, "shunt_pin_v": legs["sh0"][0],
        "bound_weak_v": legs["sh0"][2], "bound_strong_v": legs["sh1"][2],
        "pu_spare_low": zcal.spare(pu)[0], "pu_spare_high": zcal.spare(pu)[1],
        "pd_spare_low": zcal.spare(pd)[0], "pd_spare_high": zcal.spare(pd)[1],
        "comp_offset_hi_mv": offset["hi"][0], "comp_residual_hi_mv": offset["hi"][1],
        "comp_offset_lo_mv": offset["lo"][0], "comp_residual_lo_mv": offset["lo"][1],
        "comp_decision_hi_ns": 1e9 * decision["hi"], "comp_decision_lo_ns": 1e9 * decision["lo"],
        "lsb_pu_pct": lsb_pu, "lsb_pd_pct": lsb_pd,
        "pin_pu_v": legs["pu0"][0], "pin_pd_v": legs["pd0"][0],
        "leg_pu_v": vddtx - legs["pu0"][0], "leg_pd_v": legs["pd0"][0],
        "tap_hi_v": legs["pu0"][1], "tap_lo_v": legs["pu0"][2],
        "loop_us": loop["loop_us"], "solver_retries": len(retries), "cpu_s": cpu_seconds(),
        "ngspice_runs": spice.run_count(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
