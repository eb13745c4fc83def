#!/usr/bin/env python3
"""Energy per bit of tx_top at setting 16 under PRBS7 into the channel, by supply domain, on zqcal's codes.

The driver's vdd carries its segment logic, pre-drivers and tx_balance's pre-drivers together in
tx_top, and vddtx carries the output stage with tx_balance's legs, so the bench also splits the
domains by device currents: the shunt-gate chains traced from each shunted pre-driver's sh and shb
inputs (benches/driver_power.py), the data chains as every other PMOS on vdd of the pre-drivers,
tx_balance's logic as its PMOS on vdd and its legs as their NMOS switches. tx_ser8's line decode and
line multiplexers are its cells on vdd_line, counted by their PMOS on that supply. A PMOS's channel
current leaves out its well's junction current, which stays with the remainder of its domain.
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
from sst_tx import balance, deemph, drivestate, prbs  # noqa: E402

SETTING = 16
BIT_RATE = 1 / lane.UI
CLOCK_WORD = 16 * lane.UI
MEASURE_WORDS = 2
SETTLE_UI = 8

# tx_top's supply domains and the lane deck's source on each
DOMAINS = {"clocks": "vdd_ck", "serializer": "vdd_ser", "driver_logic": "vdd", "output_stage": "vddtx"}

# printed rows: tx_ser8's line decode and line multiplexers run on vdd_ser with the serializer
ROWS = {"serializer": "serializer_line_decode_mux"}


# tx_driver's pre-driver instances in tx_top, both pads, by cell
PREDRIVERS = {"tx_predrv_trim": ("15",), **driver_power.SHUNT_PREDRIVERS}
DRIVER_PATH = "xtop.xdrv"
SERIALIZER_PATH = "xtop.xser"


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


def instances(files, parent, cells):
    """(instance, cell, {port: net}) of every instance of the given cells in a subcircuit of the design."""
    _, body = lane.subckt_body(lane.defining(files, parent), parent)
    found = []
    for line in body:
        for cell, ports in cells.items():
            nets = lane.instance_of(line, cell)
            if nets is not None:
                if len(nets) != len(ports):
                    raise EnergyError(f"{parent}: {line.split()[0]} does not take {cell}'s {len(ports)} ports")
                found.append((line.split()[0].lower(), cell, dict(zip(ports, nets))))
    return found


def balance_vectors(netlist_text, files):
    """Device-current vectors of tx_balance, as (PMOS on vdd, leg switches).

    A leg switch is an NMOS whose drain meets a kit resistor from vddtx.
    """
    cells = driver_power.subcircuits(netlist_text)
    if "tx_balance" not in cells:
        raise EnergyError("no subcircuit tx_balance in the netlist")
    devices = cells["tx_balance"]
    legs = {words[2] for words in devices if words[0].lower().startswith("xr") and words[1] == "vddtx"}
    switches = [words[0] for words in devices if "sg13_lv_nmos" in words and words[1] in legs]
    pmos = vdd_pmos(devices)
    placed = instances(files, "tx_driver", {"tx_balance": cell_ports(netlist_text, "tx_balance")})
    if not placed or not switches or not pmos:
        raise EnergyError("tx_driver must hold tx_balance instances with leg switches and PMOS on vdd")
    logic, bleed = [], []
    for name, _, nets in placed:
        if nets.get("vdd") != "vdd" or nets.get("vddtx") != "vddtx":
            raise EnergyError(f"tx_driver's {name} is not on vdd and vddtx")
        logic += [f"@n.{DRIVER_PATH}.{name}.{device.lower()}.nsg13_lv_pmos[ids]" for device in pmos]
        bleed += [f"@n.{DRIVER_PATH}.{name}.{device.lower()}.nsg13_lv_nmos[ids]" for device in switches]
    return logic, bleed


def line_vectors(netlist_text, files):
    """Device-current vectors of the PMOS on vdd_line in tx_ser8's line decode and line multiplexers."""
    cells = driver_power.subcircuits(netlist_text)
    ports = {cell: cell_ports(netlist_text, cell) for cell in ("tx_mux2", "tx_linedec")}
    vectors = []
    for name, cell, nets in instances(files, "tx_ser8", ports):
        if nets.get("vdd") != "vdd_line":
            continue
        vectors += [f"@n.{SERIALIZER_PATH}.{name}.{device.lower()}.nsg13_lv_pmos[ids]"
                    for device in vdd_pmos(cells[cell])]
    if not vectors:
        raise EnergyError("tx_ser8 has no line decode or line multiplexer on vdd_line")
    return vectors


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

    # the measured window holds whole clk_word periods once the first word has reached the pads
    start = timing.word_edge + (timing.latency + SETTLE_UI) * lane.UI
    stop = start + MEASURE_WORDS * CLOCK_WORD
    words = int(np.ceil(stop / lane.WORD)) + 1
    sent = prbs.prbs(lane.VICTIM[0], 8 * words, lane.VICTIM[1])
    boundaries = timing.word_edge + (np.arange(words) - 0.5) * lane.WORD
    data = [lane.pwl(lane.nrz(sent[i::8] * vdd, boundaries, lane.PIN_EDGE)) for i in range(8)]
    netlist_text = Path(blocks.netlist).read_text()
    data_vectors, shunt_vectors = predriver_vectors(netlist_text)
    balance_logic, balance_legs = balance_vectors(netlist_text, blocks.files)
    line_stage = line_vectors(netlist_text, blocks.files)
    probes = ([f"i(v{source})" for source in DOMAINS.values()] + data_vectors + shunt_vectors + balance_logic
              + balance_legs + line_stage)
    text = lane.deck(f"sst_tx energy, {corner}, setting {SETTING}", lane.spice.header_file(corner, folder),
                     blocks, vdd, drive, data, None, stop + lane.UI, probes, "energy.txt")
    for source in DOMAINS.values():
        if f"\nv{source} {source} " not in text:
            raise EnergyError(f"the lane deck has no source v{source} of its own")
    waves, cpu = lane.simulate(text, folder, "energy", "energy.txt", stop + lane.UI)
    currents = {name: waves[f"i(v{source})"] for name, source in DOMAINS.items()}
    powers = mean_power(waves["time"], currents, vdd, start, stop)
    result = {"pj_per_bit": pj_per_bit(powers)}
    result.update({f"{ROWS.get(name, name)}_mw": value * 1e3 for name, value in powers.items()})
    time = waves["time"]
    chains = {"predriver_data_mw": chain_power(time, waves, data_vectors, vdd, start, stop),
              "shunt_gate_mw": chain_power(time, waves, shunt_vectors, vdd, start, stop),
              "balance_logic_mw": chain_power(time, waves, balance_logic, vdd, start, stop)}
    if not 0 < sum(chains.values()) < powers["driver_logic"]:
        raise EnergyError(f"the pre-drivers' {sum(chains.values()) * 1e3:.4g} mW do not fit in the "
                          f"driver's vdd of {powers['driver_logic'] * 1e3:.4g} mW")
    legs = chain_power(time, waves, balance_legs, vdd, start, stop)
    lines = chain_power(time, waves, line_stage, vdd, start, stop)
    if not legs < powers["output_stage"] or not 0 < lines < powers["serializer"]:
        raise EnergyError("tx_balance's legs or the line stage draw more than their domain")
    result.update({name: value * 1e3 for name, value in chains.items()})
    result["driver_logic_other_mw"] = (powers["driver_logic"] - sum(chains.values())) * 1e3
    result["balance_legs_mw"] = legs * 1e3
    result["balance_mw"] = (legs + chains["balance_logic_mw"]) * 1e3
    result["output_stage_only_mw"] = (powers["output_stage"] - legs) * 1e3
    result["line_decode_mux_mw"] = lines * 1e3
    result["serializer_only_mw"] = (powers["serializer"] - lines) * 1e3
    result.update({"bits": int(round((stop - start) / lane.UI)), "pu_code": codes["pu"], "pd_code": codes["pd"],
                   "track": deemph.TRACKS.index(track)})
    result.update({f"balance_{name}": int(value) for name, value in zip(balance.CLASSES, drive.bal)})
    result["cpu_s"] = codes["cpu"] + timing.cpu + cpu
    return result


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
