#!/usr/bin/env python3
"""Energy per bit of tx_top at setting 16 under PRBS7 into the channel, by supply domain, on zqcal's codes.

The bench splits the domains further. Its copies of tx_driver and tx_top carry a 1 mohm resistor in
series with the supply pins of the twelve pre-drivers, of tx_balance's logic, of tx_balance's legs
and of tx_ser8's line stage (line decode, line multiplexers and stream flops on vdd_line), so each
of those currents is read where it enters (a 0 V source there left the lane deck without an
operating point, and the resistor drops under 20 uV). The pre-drivers' share is then split between their
shunt-gate chains, traced from each shunted pre-driver's sh and shb inputs
(benches/driver_power.py), and their data chains in the ratio of the channel currents of their PMOS
on vdd. A channel current counts the charge that the well junctions hand back, so it reads up to a
third over the supply current and serves only for that ratio.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import driver_power  # noqa: E402
import lane  # noqa: E402
from sst_tx import balance, deemph, drivestate, parallel, prbs  # noqa: E402

SETTING = 16
BIT_RATE = 1 / lane.UI
# Eight clk_word periods, 128 bits: a whole PRBS7 period and one bit, so the bleed and the class
# lines are averaged over the pattern and the clocks over whole periods. They are measured as four
# runs of two periods side by side, each with the pattern advanced by the bits of the runs before
# it, so that the windows tile 128 consecutive bits and no single transient sets the bench's time.
MEASURE_WORDS = 8
PARTS = 4
BITS_A_PART = MEASURE_WORDS // PARTS * 16
SETTLE_UI = 8

# tx_top's supply domains and the lane deck's source on each
DOMAINS = {"clocks": "vdd_ck", "serializer": "vdd_ser", "driver_logic": "vdd", "output_stage": "vddtx"}

# printed rows: tx_ser8's line decode and line multiplexers run on vdd_ser with the serializer
ROWS = {"serializer": "serializer_line_decode_mux"}


# tx_driver's pre-driver instances in tx_top, both pads, by cell
PREDRIVERS = {"tx_predrv_trim": ("15",), **driver_power.SHUNT_PREDRIVERS}
DRIVER_PATH = "xtop.xdrv"


class EnergyError(ValueError):
    pass


def vdd_pmos(devices):
    """PMOS devices of a cell with their source on vdd."""
    return [words[0] for words in devices if "sg13_lv_pmos" in words and words[3] == "vdd"]


def predriver_vectors(netlist_text):
    """Device-current vectors of the pre-drivers' PMOS on vdd, as (data chains, shunt-gate chains)."""
    cells = driver_power.subcircuits(netlist_text)
    data, shunt = [], []
    for cell, segments in PREDRIVERS.items():
        if cell not in cells:
            raise EnergyError(f"no subcircuit {cell} in the netlist")
        devices = cells[cell]
        try:
            if cell in driver_power.SHUNT_PREDRIVERS:
                chain = set(driver_power.shunt_chain_pmos(devices))
            else:
                driver_power.check_unshunted(devices, cell)
                chain = set()
        except driver_power.BenchError as error:
            raise EnergyError(str(error)) from None
        pmos = vdd_pmos(devices)
        if not pmos or not chain <= set(pmos):
            raise EnergyError(f"{cell}: the shunt-gate chain must be a part of its PMOS on vdd")
        for pad in ("p", "n"):
            for segment in segments:
                for device in pmos:
                    vector = f"@n.{DRIVER_PATH}.x{pad}{segment}.{device.lower()}.nsg13_lv_pmos[ids]"
                    (shunt if device in chain else data).append(vector)
    return data, shunt


def cell_ports(netlist_text, cell):
    for line in netlist_text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise EnergyError(f"no subcircuit {cell} in the netlist")


# measured supply pins: the cells of each group in tx_driver, their port, and the net that the
# energy deck's copy gives it behind its own meter resistor
PREDRIVER_CELLS = tuple(PREDRIVERS)
METERS = {"predrivers": (PREDRIVER_CELLS, "vdd", "vdd_pre"), "balance_logic": (("tx_balance",), "vdd", "vdd_bal"),
          "balance_legs": (("tx_balance",), "vddtx", "vddtx_bal")}
LINE_METER = ("tx_ser8", "vdd_line", "vdd_line_meas")
METER_OHM = 1e-3


def metered(text, parent, groups, cells):
    """A subcircuit's text with the given supply pins of its instances moved behind meter resistors.

    groups maps a name to (cells, port, new net). cells maps each cell to its ports. The net that
    each instance has on the port moves to the new net, and one resistor rmeas_NAME of METER_OHM
    from the old net to the new one goes in ahead of .ends. Every group must move at least one
    instance, and every instance of a group's cells must have the same net on the port.
    """
    joined = text.replace("\n+", " ").splitlines()
    start = next((i for i, line in enumerate(joined) if line.lower().startswith(f".subckt {parent} ")), None)
    if start is None:
        raise EnergyError(f"no subcircuit {parent}")
    end = next(i for i in range(start, len(joined)) if joined[i].lower().startswith(".ends"))
    old = {}
    for index in range(start + 1, end):
        fields = joined[index].split()
        if not fields or fields[0][0].lower() != "x":
            continue
        for name, (members, port, new) in groups.items():
            cell = fields[-1]
            if cell not in members:
                continue
            ports = cells[cell]
            if len(fields) - 2 != len(ports):
                raise EnergyError(f"{parent}: {fields[0]} does not take {cell}'s {len(ports)} ports")
            position = 1 + ports.index(port)
            if old.setdefault(name, fields[position]) != fields[position]:
                raise EnergyError(f"{parent}: the {cell} instances are not all on one {port} net")
            fields[position] = new
        joined[index] = " ".join(fields)
    missing = [name for name in groups if name not in old]
    if missing:
        raise EnergyError(f"{parent} has no instance for {', '.join(missing)}")
    meters = [f"rmeas_{name} {old[name]} {groups[name][2]} {METER_OHM:g}" for name in groups]
    return "\n".join(joined[:end] + meters + joined[end:]) + "\n"


def meter_names(parent_path, groups):
    return {name: f"@r.{parent_path}.rmeas_{name}[i]" for name in groups}


def metered_design(blocks, netlist_text, folder):
    """The lane's design with the energy deck's metered copies of tx_driver and tx_top."""
    folder = Path(folder)
    cells = {cell: cell_ports(netlist_text, cell) for cell in PREDRIVER_CELLS + ("tx_balance",)}
    driver = lane.defining(blocks.files, "tx_driver")
    top = lane.defining(blocks.files, "tx_top")
    serializer_ports, _ = lane.subckt_body(lane.defining(blocks.files, "tx_ser8"), "tx_ser8")
    files = []
    for path in blocks.files:
        if path == driver:
            text = metered(Path(path).read_text(), "tx_driver", METERS, cells)
        elif path == top:
            cell, port, new = LINE_METER
            text = metered(Path(path).read_text(), "tx_top", {"line": (cell, port, new)}, {cell: serializer_ports})
        else:
            files.append(path)
            continue
        copy = folder / f"metered_{Path(path).name}"
        copy.write_text(text)
        files.append(copy)
    return lane.Design(files, blocks.channel, blocks.netlist, blocks.source)


def window_mean(time, current, start, stop, name):
    """Mean of a current record over [start, stop], trapezoids on a 0.5 ps grid."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise EnergyError("time must rise over two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise EnergyError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise EnergyError(f"{name}: bad current record")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / 0.5e-12)) + 1)
    value = np.interp(grid, time, current)
    return np.sum(np.diff(grid) * (value[1:] + value[:-1]) / 2) / (stop - start)


def chain_power(time, waves, vectors, vdd, start, stop):
    """Mean power in W drawn from vdd through the given PMOS (drain current negative while it sources)."""
    missing = [vector for vector in vectors if vector not in waves]
    if missing or not vectors:
        raise EnergyError(f"no device current for {missing[:2] or 'any pre-driver PMOS'}")
    if all(np.ptp(np.asarray(waves[vector])) == 0 for vector in vectors):
        raise EnergyError(f"{vectors[0]} and the other {len(vectors) - 1} device currents never change, "
                          "so they were not saved through the transient")
    return abs(vdd * sum(window_mean(time, waves[vector], start, stop, vector) for vector in vectors))


def mean_power(time, currents, vdd, start, stop):
    """Mean power of each domain over [start, stop] in W, from its source current (negative when it delivers)."""
    missing = [name for name in DOMAINS if name not in currents]
    if missing:
        raise EnergyError(f"no current for {', '.join(missing)}")
    result = {name: -vdd * window_mean(time, currents[name], start, stop, name) for name in DOMAINS}
    for name, value in result.items():
        if not value > 0:
            raise EnergyError(f"{name} draws {value:.4g} W")
    return result


def split_power(time, waves, meters, data_vectors, shunt_vectors, powers, vdd, start, stop):
    """Each block's power in W from the metered pins, the pre-drivers' split by channel currents,
    and the rest of each domain."""
    missing = [vector for vector in meters.values() if vector not in waves]
    if missing:
        raise EnergyError(f"no current for {', '.join(missing)}")
    metered_power = {name: vdd * window_mean(time, waves[vector], start, stop, vector) for name, vector in meters.items()}
    for name, value in metered_power.items():
        if not value > 0:
            raise EnergyError(f"{name} draws {value:.4g} W")
    data = chain_power(time, waves, data_vectors, vdd, start, stop)
    shunt = chain_power(time, waves, shunt_vectors, vdd, start, stop)
    vdd_parts = metered_power["predrivers"] + metered_power["balance_logic"]
    if not vdd_parts < powers["driver_logic"] or not metered_power["balance_legs"] < powers["output_stage"] \
            or not metered_power["line"] < powers["serializer"]:
        raise EnergyError("a metered block draws more than its domain")
    share = shunt / (data + shunt)
    return {"predriver_data": metered_power["predrivers"] * (1 - share),
            "shunt_gate": metered_power["predrivers"] * share,
            "segment_logic": powers["driver_logic"] - vdd_parts,
            "balance_logic": metered_power["balance_logic"], "balance_legs": metered_power["balance_legs"],
            "balance": metered_power["balance_logic"] + metered_power["balance_legs"],
            "output_stage_only": powers["output_stage"] - metered_power["balance_legs"],
            "line_decode_mux": metered_power["line"], "serializer_only": powers["serializer"] - metered_power["line"]}


def pj_per_bit(powers, bit_rate=BIT_RATE):
    return sum(powers.values()) / bit_rate * 1e12


def line_supply(files):
    """tx_top's net on tx_ser8's vdd_line."""
    ports, _ = lane.subckt_body(lane.defining(files, "tx_ser8"), "tx_ser8")
    _, body = lane.subckt_body(lane.defining(files, "tx_top"), "tx_top")
    instances = [nets for nets in (lane.instance_of(line, "tx_ser8") for line in body) if nets is not None]
    if "vdd_line" not in ports or len(instances) != 1 or len(instances[0]) != len(ports):
        raise EnergyError("tx_top must hold one tx_ser8 instance with a vdd_line port")
    return dict(zip(ports, instances[0]))["vdd_line"]


def run(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = lane.supply(corner)
    blocks = lane.design(folder)
    if line_supply(blocks.files) != DOMAINS["serializer"]:
        raise EnergyError(f"tx_ser8's line decode and multiplexers are not on {DOMAINS['serializer']}")
    codes = lane.codes(corner, folder / "codes")
    track = codes["track"]
    timing = lane.timing_run(corner, folder / "timing", blocks, vdd,
                             lane.drive(0, codes["pu"], codes["pd"], track), aggressors=False)
    drive = lane.drive(SETTING, codes["pu"], codes["pd"], track)

    # each part's window holds whole clk_word periods once the first word has reached the pads
    start = timing.word_edge + (timing.latency + SETTLE_UI) * lane.UI
    stop = start + BITS_A_PART * lane.UI
    netlist_text = Path(blocks.netlist).read_text()
    data_vectors, shunt_vectors = predriver_vectors(netlist_text)
    design = metered_design(blocks, netlist_text, folder)
    tasks = {f"part{index}": (part_powers, (corner, folder / f"part{index}", design, vdd, drive, timing, start, stop,
                                            index * BITS_A_PART, data_vectors, shunt_vectors), {})
             for index in range(PARTS)}
    done = parallel.run(tasks)
    parts = [done[label][0] for label in tasks]
    powers = {name: np.mean([part[0][name] for part in parts]) for name in DOMAINS}
    blocks_power = {name: np.mean([part[1][name] for part in parts]) for name in parts[0][1]}

    result = {"pj_per_bit": pj_per_bit(powers)}
    result.update({f"{ROWS.get(name, name)}_mw": value * 1e3 for name, value in powers.items()})
    result.update({f"{name}_mw": value * 1e3 for name, value in blocks_power.items()})
    result.update({"bits": int(round(PARTS * (stop - start) / lane.UI)), "pu_code": codes["pu"], "pd_code": codes["pd"],
                   "track": deemph.TRACKS.index(track)})
    result.update({f"balance_{name}": int(value) for name, value in zip(balance.CLASSES, drive.bal)})
    result["cpu_s"] = codes["cpu"] + timing.cpu + sum(cpu for _, cpu in done.values())
    return result


def part_pattern(words, shift):
    """The victim's PRBS7 bits for a run of the given lane words, advanced by shift bits."""
    if shift < 0 or shift % 8:
        raise EnergyError(f"a part's pattern moves by whole lane words, not {shift} bits")
    return prbs.prbs(lane.VICTIM[0], 8 * words + shift, lane.VICTIM[1])[shift:]


def part_powers(corner, folder, design, vdd, drive, timing, start, stop, shift, data_vectors, shunt_vectors):
    """Domain and block powers in W over [start, stop] of one run, its pattern advanced by shift bits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    words = int(np.ceil(stop / lane.WORD)) + 1
    sent = part_pattern(words, shift)
    boundaries = timing.word_edge + (np.arange(words) - 0.5) * lane.WORD
    data = [lane.pwl(lane.nrz(sent[i::8] * vdd, boundaries, lane.PIN_EDGE)) for i in range(8)]
    meters = {**meter_names(DRIVER_PATH, METERS), **meter_names("xtop", {"line": LINE_METER})}
    probes = [f"i(v{source})" for source in DOMAINS.values()] + list(meters.values()) + data_vectors + shunt_vectors
    text = lane.deck(f"sst_tx energy, {corner}, setting {SETTING}, bits {shift} on", lane.spice.header_file(corner, folder),
                     design, vdd, drive, data, None, stop + lane.UI, probes, "energy.txt")
    for source in DOMAINS.values():
        if f"\nv{source} {source} " not in text:
            raise EnergyError(f"the lane deck has no source v{source} of its own")
    waves, _ = lane.simulate(text, folder, "energy", "energy.txt", stop + lane.UI)
    currents = {name: waves[f"i(v{source})"] for name, source in DOMAINS.items()}
    powers = mean_power(waves["time"], currents, vdd, start, stop)
    return powers, split_power(waves["time"], waves, meters, data_vectors, shunt_vectors, powers, vdd, start, stop)


def main(argv=None):
    corner, folder = drivestate.bench_arguments("energy", __doc__, argv)
    try:
        result = run(corner, folder)
    except drivestate.BENCH_ERRORS as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    drivestate.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
