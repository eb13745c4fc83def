"""tx_driver held in static states: decks, settled pad levels, pad impedance and code search."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from sst_tx import balance, deemph, lines as segment_lines, spice, wave

ROOT = spice.ROOT
DRIVER = ROOT / "spice" / "tx_driver.spice"

CODE_PINS = tuple(f"pu{i}" for i in range(6)) + tuple(f"pd{i}" for i in range(6))
PORTS = (segment_lines.DRIVER_LINES + ("drv_en",) + deemph.ENABLE_PINS + CODE_PINS + balance.PINS
         + ("txp", "txn", "vdd_seg", "vdd", "vddtx", "vss"))
CODES = range(64)
SUPPLIES = ("vdd_seg", "vdd", "vddtx")

# bench sources
PIN_OHM = 1000
LINE_WIRE = 5e-15
PAD_CAP = 200e-15
RECEIVER_OHM = 100
HOLD_OHM = 50
TARGET_OHM = 50.0

# stepped transient of static states
DATA_EDGE = 40e-12
PIN_EDGE = 100e-12
HOLD_TIME = 3e-9
HOLD_STEP = 200e-12
# Newton from the zero guess never reaches a tx_driver operating point (it runs out of iterations
# at -40 C and gives up at once at 105 C), so the held decks go to gmin stepping at once.
HELD_OPTIONS = "noopiter"
SETTLED = 2e-3


# coarse codes of the search, and the codes tried either side of the interpolated one
COARSE = (0, 8, 16, 24, 32, 40, 48, 56, 63)
FINE_SPREAD = 2


class StateError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    """One static state of the driver's inputs, the bit dm after the bit dp, which followed a bit equal to it.

    The enables are those of the de-emphasis setting on the state's track (the codes' track when
    None), unless high names the enable pins to set high instead (every other enable low).
    bal is the tx_balance code (a balance.Code), the balance table's code for the setting and track
    when None.
    """
    dm: int
    dp: int
    setting: int = 0
    pu: int = deemph.PU_CODE
    pd: int = deemph.PD_CODE
    drv_en: int = 1
    high: tuple = None
    track: str = None
    bal: tuple = None

    @property
    def transition(self):
        return self.dm != self.dp

    def pins(self):
        """Logic level of every static pin and of every segment line."""
        for name in ("dm", "dp", "drv_en"):
            if getattr(self, name) not in (0, 1):
                raise StateError(f"{name} = {getattr(self, name)!r} is not 0 or 1")
        for name in ("pu", "pd"):
            code = getattr(self, name)
            if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
                raise StateError(f"{name} code {code!r} is not 0 to 63")
        try:
            levels = segment_lines.levels(self.dm, self.dp)
            levels.update(segment_lines.class_levels(self.dm, self.dp, self.dp))
        except segment_lines.LineError as error:
            raise StateError(str(error)) from None
        levels["drv_en"] = self.drv_en
        if self.high is None:
            levels.update(deemph.enables(self.setting, self.pu, self.pd, track=self.track))
        else:
            unknown = set(self.high) - set(deemph.ENABLE_PINS)
            if unknown:
                raise StateError(f"no enable pins {sorted(unknown)}")
            levels.update({pin: int(pin in self.high) for pin in deemph.ENABLE_PINS})
        for i in range(6):
            levels[f"pu{i}"] = (self.pu >> i) & 1
            levels[f"pd{i}"] = (self.pd >> i) & 1
        code = self.bal
        if code is None:
            code = balance.code(self.setting, self.track or deemph.track(self.pu, self.pd))
        try:
            levels.update(balance.levels(code))
        except ValueError as error:
            raise StateError(str(error)) from None
        return levels


def drive_states(setting, pu, pd):
    """The four data states of a setting: transition high and low, non-transition high and low."""
    return {"transition_high": State(1, 0, setting, pu, pd), "transition_low": State(0, 1, setting, pu, pd),
            "steady_high": State(1, 1, setting, pu, pd), "steady_low": State(0, 0, setting, pu, pd)}


# Every stepped run starts from this state, because the operating point of some code pairs fails
# to converge at the slow corner at -40 C while this one converges there.
START_LABEL = "start"
START = State(1, 1, 0, 0, 0)


@dataclass(frozen=True)
class Load:
    """Pad load: 100 ohm across the pads (diff), or each pad through a resistor to a level (hold).

    Hold levels are fractions of vddtx, level for txp and level_n for txn (the same
    when None). ac puts a 1 V differential AC source across the two hold levels,
    so the pads see a 2 * ohms differential port. Every load carries the pad
    capacitance.
    """
    kind: str = "diff"
    ohms: float = RECEIVER_OHM
    level: float = 0.5
    level_n: float = None
    ac: bool = False
    pad_cap: float = PAD_CAP

    def levels(self, vdd):
        return self.level * vdd, (self.level if self.level_n is None else self.level_n) * vdd

    def lines(self, vdd, hold_sources=None):
        """Deck lines of the load. hold_sources, for a hold load, gives the txp and txn hold
        sources in place of their DC levels (a PWL that steps them)."""
        lines = [f"cpadp txp 0 {self.pad_cap:.4g}", f"cpadn txn 0 {self.pad_cap:.4g}"]
        if self.ac and self.kind != "hold":
            raise StateError("an AC port needs the hold load")
        if hold_sources is not None and self.kind != "hold":
            raise StateError("only a hold load has hold sources to step")
        if self.kind == "diff":
            return lines + [f"rload txp txn {self.ohms:.6g}"]
        if self.kind == "hold":
            positive, negative = self.levels(vdd)
            ac_p, ac_n = (" ac 0.5", " ac 0.5 180") if self.ac else ("", "")
            source_p, source_n = hold_sources or (f"dc {positive:.6g}", f"dc {negative:.6g}")
            return lines + [f"vholdp holdp 0 {source_p}{ac_p}", f"vholdn holdn 0 {source_n}{ac_n}",
                            f"rholdp txp holdp {self.ohms:.6g}", f"rholdn txn holdn {self.ohms:.6g}"]
        if self.kind == "open":
            return lines
        raise StateError(f"unknown load {self.kind!r}")


DIFF = Load("diff")
HOLD = Load("hold", HOLD_OHM, 0.5)

CHANNEL = ROOT / "channel" / "channel.spice"


@dataclass(frozen=True)
class ChannelLoad:
    """The lane's load with quiet aggressors: the channel with its own pads, and the receiver's
    RECEIVER_OHM across the victim's far end and across each end of both aggressor pairs."""
    path: Path = CHANNEL
    kind: str = "channel"

    def lines(self, vddtx, hold_sources=None):
        if hold_sources is not None:
            raise StateError("only a hold load has hold sources to step")
        if not Path(self.path).exists():
            raise StateError(f"no channel netlist {self.path}")
        return [f".include {Path(self.path).resolve()}",
                "xch txp txn far_p far_n agg1_p agg1_n agg1f_p agg1f_n agg2_p agg2_n agg2f_p agg2f_n channel",
                f"rrx far_p far_n {RECEIVER_OHM}"] + [
            f"rq_{node} {node}_p {node}_n {RECEIVER_OHM}" for node in ("agg1", "agg1f", "agg2", "agg2f")]


@dataclass
class Setup:
    """Where the models, cells and driver come from, and the supplies of the run.

    vdd feeds vdd_seg, vdd and every pin and line. The output stage's vddtx follows vdd unless
    output_supply sets it apart, and the pad loads are taken against vddtx.
    """
    header: Path
    netlist: Path
    files: list
    vdd: float
    stdcells: bool
    output_supply: float = None

    @property
    def vddtx(self):
        return self.vdd if self.output_supply is None else self.output_supply


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


def output_supply():
    """vddtx where a row sets it apart from vdd ($SIGNOFF_VDDTX), else None."""
    value = os.environ.get("SIGNOFF_VDDTX")
    return float(value) if value else None


def driver_cells(files=(DRIVER,)):
    """The leaf cells that the driver's SPICE instantiates, drawn in cells/."""
    names = set()
    for path in files:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                words = [w for w in words if "=" not in w]
                names.add(words[-1])
    return sorted(name for name in names if (ROOT / "cells" / f"{name}.sch").exists())


def setup(corner, folder, files=None, cells=None):
    """Header, leaf netlists and tx_driver for a run at a corner, signoff's own under signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(f) for f in (files or [DRIVER])]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise StateError(f"missing {', '.join(missing)}")
    header = spice.header_file(corner, folder)
    netlist = spice.netlist_file(driver_cells(files) if cells is None else cells, folder)
    text = Path(netlist).read_text().lower()
    return Setup(Path(header), Path(netlist), files, supply(corner),
                 ".subckt sg13g2_inv_2 " not in text, output_supply())


def circuit(setup, state, load, sources=None, hold_sources=None):
    """Deck lines of tx_driver in a state, with its sources and load, without analysis.

    Each segment line comes from a source through two kit inverters (sst_tx.lines).
    Every static pin is fed from its own source through PIN_OHM. sources maps a
    pin or line to a source value that replaces its DC level (a PWL for a transient),
    and hold_sources goes to the load.
    """
    levels = state.pins()
    sources = dict(sources or {})
    unknown = set(sources) - set(levels)
    if unknown:
        raise StateError(f"no driver pins {sorted(unknown)}")
    lines = [f".include {setup.header.resolve()}", f".include {setup.netlist.resolve()}"]
    if setup.stdcells:
        lines.append(f".include {spice.STDCELLS}")
    lines += [f".include {Path(f).resolve()}" for f in setup.files]

    # supplies, split so that each current can be read
    volts = {name: setup.vddtx if name == "vddtx" else setup.vdd for name in SUPPLIES}
    lines += [""] + [f"v{name} {name} 0 dc {volts[name]:.6g}" for name in SUPPLIES] + ["vvss vss 0 0"]

    # line drivers
    values = {name: sources.get(name) or f"dc {setup.vdd * levels[name]:.6g}" for name in segment_lines.DRIVER_LINES}
    lines += [""] + segment_lines.drivers(values, wire=LINE_WIRE)

    # static pins
    lines.append("")
    for pin in ("drv_en",) + deemph.ENABLE_PINS + CODE_PINS + balance.PINS:
        value = sources.get(pin) or f"dc {setup.vdd * levels[pin]:.6g}"
        lines += [f"vs_{pin} {pin}_src 0 {value}", f"rs_{pin} {pin}_src {pin} {PIN_OHM}"]

    lines += ["", "xdrv " + " ".join(PORTS) + " tx_driver", ""]
    # the lane's channel and the IBIS loads have no hold sources to step
    return lines + (load.lines(setup.vddtx) if hold_sources is None else load.lines(setup.vddtx, hold_sources))


def pwl(points):
    pairs = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def stepped_sources(setup, states, starts, pin_edge=PIN_EDGE):
    """PWL sources that take the pins through the states in turn, state i from starts[i]."""
    levels = [state.pins() for state in states]
    sources = {}
    for pin in levels[0]:
        edge = DATA_EDGE if pin in segment_lines.DRIVER_LINES else pin_edge
        values = [setup.vdd * level[pin] for level in levels]
        if len(set(values)) == 1:
            continue
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                at = starts[index]
                points += [(at - edge / 2, values[index - 1]), (at + edge / 2, values[index])]
        sources[pin] = pwl(points)
    return sources


def stepped_holds(setup, loads, starts):
    """PWL hold sources of txp and txn that take a hold load through loads[i] from starts[i].

    Every load must be the same hold load but for its levels. Returns None where the levels
    never change.
    """
    first = loads[0]
    for load in loads:
        if load.kind != "hold" or first.kind != "hold":
            raise StateError("hold levels can step only on a hold load")
        if (load.ohms, load.pad_cap, load.ac) != (first.ohms, first.pad_cap, first.ac):
            raise StateError(f"a {load.ohms:g} ohm hold load can't follow a {first.ohms:g} ohm one in one run")
    levels = [load.levels(setup.vddtx) for load in loads]
    if len(set(levels)) == 1:
        return None
    sources = []
    for pad in range(2):
        points = [(0.0, levels[0][pad])]
        for index in range(1, len(levels)):
            if levels[index][pad] != levels[index - 1][pad]:
                at = starts[index]
                points += [(at - PIN_EDGE / 2, levels[index - 1][pad]), (at + PIN_EDGE / 2, levels[index][pad])]
        sources.append(pwl(points))
    return tuple(sources)


def schedule(labels, holds=None):
    """Start of every state and the end of the last, each held HOLD_TIME unless holds says otherwise."""
    holds = holds or {}
    unknown = set(holds) - set(labels)
    if unknown:
        raise StateError(f"hold times for unknown states {sorted(unknown)}")
    times = [0.0]
    for label in labels:
        hold = holds.get(label, HOLD_TIME)
        if not hold >= HOLD_TIME:
            raise StateError(f"{label}: hold {hold!r} s is shorter than {HOLD_TIME} s")
        times.append(times[-1] + hold)
    return times


def alter_lines(setup, before, after):
    """Control lines that move the sources from one state to another."""
    old, new = before.pins(), after.pins()
    lines = []
    for pin, level in new.items():
        if old[pin] != level:
            source = f"vl_{pin}" if pin in segment_lines.DRIVER_LINES else f"vs_{pin}"
            lines.append(f"alter {source} dc = {setup.vdd * level:.6g}")
    return lines


def deck(title, lines, control, solver="klu", options=""):
    """Deck text with the solver, and the family's own simulator options where given."""
    solvers = {"klu": ".option klu", "sparse": ".option sparse"}
    if solver not in solvers:
        raise StateError(f"unknown solver {solver!r}")
    text = [f"* {title}"] + list(lines) + ["", solvers[solver]]
    if options:
        text.append(f".option {options}")
    text += [".control", "set num_threads=1"]
    return "\n".join(text + list(control) + [".endc", ".end"]) + "\n"


def settle(corner, folder, states, load=DIFF, setup_=None, name="states", holds=None, loads=None, options="",
           pin_edge=PIN_EDGE):
    """Settled pad levels of each state, from one transient that holds the states in turn.

    states maps a label (letters, digits and _) to a State, and holds gives the
    states that need longer than HOLD_TIME (a shunt state that moves vmid).
    loads gives the states held under other levels of the same hold load, and
    the start state is held under the first state's load. options are the
    family's simulator options, and pin_edge the edge of every pin but the
    segment lines.
    Returns, per label, the pad voltages vp and vn and the supply currents drawn
    from vdd_seg, vdd and vddtx (positive into the driver), read at the end of
    the state. A pad that still moves by more than SETTLED over the last 30% of
    its hold fails.
    """
    if not states:
        raise StateError("no states to settle")
    for label in states:
        if not label.replace("_", "").isalnum():
            raise StateError(f"state label {label!r} is not a plain name")
    setup_ = setup_ or setup(corner, folder)
    if START_LABEL in states:
        raise StateError(f"{START_LABEL} is the bench's own first state")
    labels = [START_LABEL] + list(states)
    sequence = [START] + [states[label] for label in states]
    times = schedule(labels, holds)
    loads = dict(loads or {})
    unknown = set(loads) - set(states)
    if unknown:
        raise StateError(f"loads for unknown states {sorted(unknown)}")
    held = [loads.get(label, load) for label in labels[1:]]
    hold_sources = stepped_holds(setup_, held[:1] + held, times[:-1]) if loads else None
    lines = circuit(setup_, sequence[0], held[0], sources=stepped_sources(setup_, sequence, times[:-1], pin_edge),
                    hold_sources=hold_sources)
    output = Path(folder) / f"{name}.txt"
    output.unlink(missing_ok=True)
    probes = ["v(txp)", "v(txn)"] + [f"i(v{supply})" for supply in SUPPLIES]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 10p {times[-1]:.6g} 0 {HOLD_STEP:.6g}",
               f"wrdata {output.name} {' '.join(probes)}"]
    title = f"tx_driver static states, {corner}, {len(sequence)} states"

    # KLU is faster, but at slow and -40 C its first time point can fail on a held state.
    # Such a deck runs once more under Sparse, and the rerun is reported.
    try:
        spice.run(deck(title, lines, control, options=options), folder, name)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{name}: KLU stopped on a timestep too small, run again under Sparse", file=sys.stderr)
        spice.run(deck(title, lines, control, solver="sparse", options=options), folder, name)
    levels = read_states(wave.load(output), labels, times)
    del levels[START_LABEL]
    return levels


def read_states(data, labels, times):
    """Levels at the end of each state of a stepped transient, state i held from times[i] to times[i + 1]."""
    time = data["time"]
    if len(times) != len(labels) + 1:
        raise StateError(f"{len(times)} state times for {len(labels)} states")
    if time[-1] < times[-1] * (1 - 1e-6):
        raise StateError(f"run ended at {time[-1]:.4g} s, before the last state")
    values = {"vp": data["v(txp)"], "vn": data["v(txn)"]}
    values.update({f"i_{supply}": -data[f"i(v{supply})"] for supply in SUPPLIES})
    result = {}
    for index, label in enumerate(labels):
        start, end = times[index], times[index + 1] - PIN_EDGE
        levels = {key: float(wave.sample(time, value, [end])[0]) for key, value in values.items()}
        for key in ("vp", "vn"):
            earlier = float(wave.sample(time, values[key], [start + 0.7 * (end - start)])[0])
            if abs(levels[key] - earlier) > SETTLED:
                raise StateError(f"{label}: {key} moved {abs(levels[key] - earlier) * 1e3:.2f} mV "
                                 "late in its hold, not settled")
        result[label] = levels
    return result


def differential(levels):
    return levels["vp"] - levels["vn"]


def impedances(levels, vddtx, load):
    """Pull-up and pull-down impedance of each pad from a held-pad run.

    levels holds a high state (txp pulled up, txn pulled down) and a low state, and vddtx
    is the output stage's supply. Returns {"txp_pu", "txp_pd", "txn_pu", "txn_pd"} in ohm.
    """
    if load.kind != "hold":
        raise StateError("impedance needs each pad held through its own resistor")
    holds = dict(zip(("vp", "vn"), load.levels(vddtx)))
    result = {}
    for state, (up_pad, down_pad) in (("high", ("vp", "vn")), ("low", ("vn", "vp"))):
        up = levels[state][up_pad]
        down = levels[state][down_pad]
        up_current = (up - holds[up_pad]) / load.ohms
        down_current = (holds[down_pad] - down) / load.ohms
        if up_current <= 0 or down_current <= 0:
            raise StateError(f"{state} state: pads at {up:.4g} and {down:.4g} V do not drive against "
                             f"the hold levels")
        pads = {"vp": "txp", "vn": "txn"}
        result[f"{pads[up_pad]}_pu"] = (vddtx - up) / up_current
        result[f"{pads[down_pad]}_pd"] = down / down_current
    return result


def code_impedances(corner, folder, pairs, load=HOLD, setup_=None, name="codes"):
    """Mean pad impedance of the pull-ups and of the pull-downs at (pull-up, pull-down) code pairs, setting 0.

    A pad's pull-up never conducts with its own pull-down, so each pair measures
    one pull-up code and one pull-down code. Returns ({pu code: ohm}, {pd code: ohm}).
    """
    setup_ = setup_ or setup(corner, folder)
    states = {}
    for index, (pu, pd) in enumerate(pairs):
        states[f"p{index}_high"] = State(1, 1, 0, pu, pd)
        states[f"p{index}_low"] = State(0, 0, 0, pu, pd)
    levels = settle(corner, folder, states, load, setup_, name)
    ups, downs = {}, {}
    for index, (pu, pd) in enumerate(pairs):
        z = impedances({"high": levels[f"p{index}_high"], "low": levels[f"p{index}_low"]}, setup_.vddtx, load)
        ups[pu] = (z["txp_pu"] + z["txn_pu"]) / 2
        downs[pd] = (z["txp_pd"] + z["txn_pd"]) / 2
    return ups, downs


def nearest(table, target=TARGET_OHM):
    """The code whose impedance is nearest target, from {code: ohm}, ties to the lower code.

    Impedance must fall as the code rises (more fingers on).
    """
    if not table:
        raise StateError("no codes measured")
    codes = sorted(table)
    values = [table[c] for c in codes]
    for value in values:
        if not value > 0:
            raise StateError(f"impedance {value!r} is not positive")
    for (a, za), (b, zb) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if zb >= za:
            raise StateError(f"impedance does not fall from code {a} ({za:.2f} ohm) to {b} ({zb:.2f} ohm)")
    return min(codes, key=lambda c: (abs(table[c] - target), c))


def candidates(table, target=TARGET_OHM, spread=FINE_SPREAD):
    """Codes worth measuring between the two coarse codes that enclose target.

    The code is estimated by interpolating the conductance, which is close to
    linear in the code, and the codes within spread of it are returned. A target
    outside the coarse range gives no candidates.
    """
    codes = sorted(table)
    for a, b in zip(codes, codes[1:]):
        if table[a] >= target >= table[b]:
            ga, gb = 1 / table[a], 1 / table[b]
            estimate = a + (b - a) * (1 / target - ga) / (gb - ga)
            low = max(a + 1, int(round(estimate)) - spread)
            high = min(b - 1, int(round(estimate)) + spread)
            return list(range(low, high + 1))
    return []


def find_codes(corner, folder, target=TARGET_OHM, load=HOLD, setup_=None):
    """Pull-up and pull-down codes nearest target ohm, with the impedances found.

    A coarse pass over COARSE is followed by the codes near the interpolated
    crossing of target. A target outside the code range gives the end code,
    with its impedance, and is flagged by at_end.
    """
    setup_ = setup_ or setup(corner, folder)
    ups, downs = code_impedances(corner, folder, [(c, c) for c in COARSE], load, setup_, "codes_coarse")
    for table in (ups, downs):
        nearest(table, target)
    fine_up, fine_down = candidates(ups, target), candidates(downs, target)
    if fine_up or fine_down:
        count = max(len(fine_up), len(fine_down))
        pad_up = fine_up + [fine_up[-1] if fine_up else COARSE[0]] * (count - len(fine_up))
        pad_down = fine_down + [fine_down[-1] if fine_down else COARSE[0]] * (count - len(fine_down))
        more_up, more_down = code_impedances(corner, folder, list(zip(pad_up, pad_down)), load, setup_,
                                             "codes_fine")
        if fine_up:
            ups.update(more_up)
        if fine_down:
            downs.update(more_down)
    found = {}
    for side, table in (("pu", ups), ("pd", downs)):
        code = nearest(table, target)
        found[side] = code
        found[f"{side}_ohm"] = table[code]
        found[f"{side}_at_end"] = int(code in (CODES[0], CODES[-1]))
    return found


def pad_impedance(corner, folder, pu, pd, load=HOLD, setup_=None, options=""):
    """Each pad's pull-up and pull-down impedance at the given codes, setting 0."""
    setup_ = setup_ or setup(corner, folder)
    levels = settle(corner, folder, {"high": State(1, 1, 0, pu, pd), "low": State(0, 0, 0, pu, pd)},
                    load, setup_, "impedance", options=options)
    return impedances(levels, setup_.vddtx, load)


def with_codes(state, pu, pd):
    return replace(state, pu=pu, pd=pd)


# block bench command line

BENCH_ERRORS = (RuntimeError, ValueError, OSError, KeyError, subprocess.TimeoutExpired)


def bench_arguments(name, description, argv=None):
    """Corner and run folder of a block bench, from its command line or from signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help=f"run folder (default $SIGNOFF_DIR, else build/{name}/CORNER)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name / args.corner)
    return args.corner, folder


def print_figures(result):
    """A bench's figures, and last the count of ngspice runs it made."""
    for name, value in result.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"ngspice_runs = {spice.run_count()}")
