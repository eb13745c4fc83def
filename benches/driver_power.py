#!/usr/bin/env python3
"""Power of tx_driver's segment logic, pre-driver data chains and shunt-gate chains on PRBS7."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import balance, deemph, drivestate, lines as segment_lines, prbs, spice, wave  # noqa: E402

CELLS = ["tx_segctl", "tx_segdrv", "tx_predrv_trim", "tx_predrv_trim8",
         "tx_predrv_trim4", "tx_predrv_fixed", "tx_outstage", "tx_balance"]
UI = 400e-12
DATA_EDGE = 40e-12
WARMUP_BITS = 8
SETTING = 16
SHUNT_PREDRIVERS = {"tx_predrv_trim8": ("8",), "tx_predrv_trim4": ("4",), "tx_predrv_fixed": ("2a", "2b", "1")}
UNSHUNTED_PREDRIVERS = ("tx_predrv_trim",)
SUPPLIES = ("vdd_seg", "vdd", "vddtx")


class BenchError(RuntimeError):
    pass


def subcircuits(text):
    """Device lines of every subcircuit in a netlist, by name."""
    found = {}
    name = None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name, found[words[1]] = words[1], []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            found[name].append(words)
    return found


def shunt_chain_pmos(devices):
    """PMOS devices with their source on vdd in the chains from the sh and shb inputs.

    The chains are traced from sh and shb through gate connections, and through
    the channel of a pass gate whose gate is tied to a rail, until no new net
    appears, so a renamed device is still found.
    """
    rails = ("vdd", "vss")
    nets = {"sh", "shb"}
    chain = set()
    while True:
        grown = False
        for words in devices:
            drain, gate, source = words[1], words[2], words[3]
            model = next((w for w in words[4:] if w.startswith("sg13_lv_")), None)
            passing = gate in rails and (drain in nets or source in nets) and not {drain, source} & set(rails)
            if (gate in nets or passing) and words[0] not in chain and model:
                chain.add(words[0])
                for net in (drain, source):
                    if net not in rails and net not in nets:
                        nets.add(net)
                        grown = True
        if not grown:
            break
    pmos = [w[0] for w in devices if w[0] in chain and "sg13_lv_pmos" in w and w[3] == "vdd"]
    if not pmos:
        raise BenchError("no shunt-gate chain found in the pre-driver")
    return pmos


def check_unshunted(devices, cell):
    """A pre-driver counted as data only must have no shunt chain, or its power is misfiled."""
    try:
        pmos = shunt_chain_pmos(devices)
    except BenchError:
        return
    raise BenchError(f"{cell} has a shunt-gate chain ({', '.join(pmos)}) that the bench would count as data")


def deck(corner, folder, bits, shunt_vectors, waves, pu=deemph.PU_CODE, pd=deemph.PD_CODE, track=None):
    """tx_driver on the bits at setting 16, on the given codes and track (the codes' own by default)."""
    track = track or deemph.track(pu, pd)
    vdd = spice.corners()[corner]["vdd"]
    header = spice.header_file(corner, folder)
    cells = spice.netlist_file(CELLS, folder)
    lines = [f"tx_driver power, {corner}, setting {SETTING}, PRBS7",
             f".include {header}", f".include {spice.STDCELLS}", f".include {cells}",
             f".include {ROOT / 'spice' / 'tx_driver.spice'}"]

    # one source for each supply of the driver, one for the bench's own drivers
    lines += ["vseg vdd_seg 0 {vdd}", "vpre vdd 0 {vdd}", "vtx vddtx 0 {vdd}", "vbench vbench 0 {vdd}"]

    # segment lines of the bits sent, each through the bench's line driver
    sources = segment_lines.bit_sources(bits, vdd, UI, DATA_EDGE)
    lines += segment_lines.drivers(sources, supply="vbench", ground="0", wire=drivestate.LINE_WIRE)

    # static enables and codes
    for pin, level in deemph.enables(SETTING, pu, pd, track=track).items():
        lines.append(f"v{pin} {pin} 0 {vdd * level}")
    for bit in range(6):
        lines.append(f"vpu{bit} pu{bit} 0 {vdd if (pu >> bit) & 1 else 0}")
        lines.append(f"vpd{bit} pd{bit} 0 {vdd if (pd >> bit) & 1 else 0}")
    lines.append(f"ven drv_en 0 {vdd}")
    for pin, level in balance.levels(balance.code(SETTING, track)).items():
        lines.append(f"v{pin} {pin} 0 {vdd * level}")

    ports = ["0" if port == "vss" else port for port in drivestate.PORTS]
    lines.append("xdrv " + " ".join(ports) + " tx_driver")

    # pads, 200 fF each, into 50 ohm per pad to a centre tap at vdd/2
    lines += ["cpadp txp 0 200f", "cpadn txn 0 200f", "vterm vterm 0 {vdd/2}",
              "rtp txp vterm 50", "rtn txn vterm 50"]

    vectors = ["i(vseg)", "i(vpre)", "i(vtx)"] + shunt_vectors
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}", f"tran 10p {len(bits) * UI:.4e}",
              f"wrdata {waves} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError("too few time points in the measured window")
    t, v = time[keep], value[keep]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def powers(data, vdd, start, stop, shunt_vectors):
    """Average power in mW of each part, from the supply and device currents.

    A supply source's current is negative while it delivers. The shunt-gate
    chains are the PMOS currents of their stages on vdd, and the pre-driver data
    chains are the rest of vdd.
    """
    time = data["time"]
    missing = [v for v in ["i(vseg)", "i(vpre)", "i(vtx)"] + shunt_vectors if v not in data]
    if missing:
        raise BenchError(f"no vector for {missing[:3]}")
    segment = -average(time, data["i(vseg)"], start, stop) * vdd
    predriver = -average(time, data["i(vpre)"], start, stop) * vdd
    stage = -average(time, data["i(vtx)"], start, stop) * vdd
    shunt = abs(sum(average(time, data[v], start, stop) for v in shunt_vectors)) * vdd
    if not all(np.isfinite([segment, predriver, stage, shunt])):
        raise BenchError("power is not finite")
    if min(segment, predriver, stage, shunt) <= 0 or shunt >= predriver:
        raise BenchError(f"implausible split: segment {segment}, vdd {predriver}, shunt {shunt}")
    return {"segment_logic_mw": segment * 1e3, "predriver_data_mw": (predriver - shunt) * 1e3,
            "shunt_gate_mw": shunt * 1e3, "output_stage_mw": stage * 1e3}


def device_counts():
    """Device counts of tx_driver and tx_top (transistors and kit resistors and capacitors)."""
    texts = [path.read_text() for path in sorted((ROOT / "spice").glob("*.spice"))]
    if os.environ.get("SIGNOFF_NETLIST"):
        texts.append(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    else:
        texts += [path.read_text() for path in sorted(spice.NETLIST_DIR.glob("*.spice"))]
    cells = subcircuits("\n".join(texts))

    def count(name):
        if name not in cells:
            raise BenchError(f"no subcircuit {name}")
        total = 0
        for words in cells[name]:
            model = [w for w in words[1:] if "=" not in w][-1]
            total += count(model) if model in cells else 1
        return total
    return count("tx_driver"), count("tx_top")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bits", type=int, default=prbs.period(7), help="bits measured after the warm-up")
    parser.add_argument("--folder", default=str(spice.BUILD / "driver_power"))
    parser.add_argument("--pu", type=int, default=deemph.PU_CODE, help="pull-up code (default: the fixed code)")
    parser.add_argument("--pd", type=int, default=deemph.PD_CODE, help="pull-down code (default: the fixed code)")
    parser.add_argument("--track", choices=deemph.TRACKS, help="shunt track (default: the codes' own)")
    args = parser.parse_args(argv)
    if args.bits < 16:
        raise BenchError("measure at least 16 bits")

    folder = (Path(args.folder) / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bits = [int(b) for b in prbs.prbs(7, WARMUP_BITS + args.bits)]
    netlist_path = spice.netlist_file(CELLS, folder)
    netlist_text = Path(netlist_path).read_text()
    cells = subcircuits(netlist_text)

    for cell in UNSHUNTED_PREDRIVERS:
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} in {netlist_path}")
        check_unshunted(cells[cell], cell)
    shunt_vectors = []
    for cell, segments in SHUNT_PREDRIVERS.items():
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} in {netlist_path}")
        pmos = shunt_chain_pmos(cells[cell])
        for pad in ("p", "n"):
            for segment in segments:
                shunt_vectors += [f"@n.xdrv.x{pad}{segment}.{d.lower()}.nsg13_lv_pmos[ids]" for d in pmos]

    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    spice.run(deck(args.corner, folder, bits, shunt_vectors, waves.name, args.pu, args.pd, args.track),
              folder, "power")
    data = wave.load(waves)
    vdd = spice.corners()[args.corner]["vdd"]
    start = WARMUP_BITS * UI
    result = powers(data, vdd, start, len(bits) * UI, shunt_vectors)
    driver, top = device_counts()

    print(f"corner = {args.corner}, setting {SETTING}, PRBS7, {args.bits} bits measured after {WARMUP_BITS}, "
          f"codes {args.pu}/{args.pd}, {args.track or deemph.track(args.pu, args.pd)} track")
    print("segment logic: tx_segctl and tx_segdrv on vdd_seg, without the serializer's line decode, "
          "which forms the segment lines")
    print(f"bits = {args.bits}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    print(f"devices_tx_driver = {driver}")
    print(f"devices_tx_top = {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
