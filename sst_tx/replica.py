"""Replica tables: the ZQ pins of tx_replica at every code, with the tx_zqref taps."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sst_tx import spice

CELLS = ("tx_replica", "tx_zqref")
CODES = 64
BITS = 6

# The reference resistors are external precision parts, so the bench models them as
# plain resistors with no temperature coefficient.
R_REF = 600.0

# Static code bits come from RTL flops through about 1 kohm of wire and driver.
PIN_OHM = 1000

ROWS = "replica_rows.txt"
ROW = re.compile(r"^row (pu|pd) (\d+) (\S+) (\S+) (\S+)\s*$")


class TableError(RuntimeError):
    pass


@dataclass
class Table:
    vdd_uv: int
    tap_hi_uv: int
    tap_lo_uv: int
    pu_uv: list
    pd_uv: list
    comments: list


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


def deck(corner, folder, vdd):
    header = spice.header_file(corner, folder)
    netlist = spice.netlist_file(CELLS, folder)
    pins = ([f"rep_pu{bit}" for bit in range(BITS)] + [f"rep_pd{bit}" for bit in range(BITS)])
    lines = [
        f"sst_tx replica table, {corner}",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vddtx vddtx 0 {vdd}",
        "vss vss 0 0",
        "xrep rep_en rep_step " + " ".join(pins) + " zq_pu zq_pd vdd vddtx vss tx_replica",
        "xref tap_hi tap_lo vdd vss tx_zqref",
        f"rrefpu zq_pu vss {R_REF}",
        f"rrefpd zq_pd vdd {R_REF}",
    ]

    # code and step pins
    for pin in ["rep_en", "rep_step"] + pins:
        lines.append(f"v{pin} {pin}_s 0 0")
        lines.append(f"r{pin} {pin}_s {pin} {PIN_OHM}")

    # One operating point a code and step. The rows go to their own file, because
    # ngspice's notes on stderr can split a line of the log.
    control = [".control", "set num_threads=1", f"alter vrep_en dc = {vdd}",
               f'echo "# {corner}" > {ROWS}']
    for step, name in ((0, "pu"), (1, "pd")):
        control.append(f"alter vrep_step dc = {vdd * step}")
        for code in range(CODES):
            for bit in range(BITS):
                level = vdd if (code >> bit) & 1 else 0.0
                control.append(f"alter vrep_{name}{bit} dc = {level}")
            control.append("op")
            control.append(f'echo "row {name} {code} $&v(zq_{name}) $&v(tap_hi) $&v(tap_lo)" >> {ROWS}')
        for bit in range(BITS):
            control.append(f"alter vrep_{name}{bit} dc = 0")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def parse(text, vdd):
    """The pin and tap voltages of a run's log; every code of both steps must be there."""
    rows = {"pu": {}, "pd": {}}
    taps = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        step, code = match.group(1), int(match.group(2))
        try:
            pin, high, low = (float(value) for value in match.groups()[2:])
        except ValueError as error:
            raise TableError(f"unreadable row: {line.strip()}") from error
        if code in rows[step]:
            raise TableError(f"code {code} of the {step} step appears twice")
        rows[step][code] = pin
        taps.append((high, low))
    for step in rows:
        missing = sorted(set(range(CODES)) - set(rows[step]))
        if missing:
            raise TableError(f"{step} step has no row for codes {missing[:8]}")
        extra = sorted(set(rows[step]) - set(range(CODES)))
        if extra:
            raise TableError(f"{step} step has rows for codes out of range {extra[:8]}")
    high = sum(tap[0] for tap in taps) / len(taps)
    low = sum(tap[1] for tap in taps) / len(taps)
    for value in [high, low] + list(rows["pu"].values()) + list(rows["pd"].values()):
        if not 0.0 <= value <= vdd * 1.001:
            raise TableError(f"voltage {value} V outside the supply of {vdd} V")
    return Table(round(vdd * 1e6), round(high * 1e6), round(low * 1e6),
                 [round(rows["pu"][code] * 1e6) for code in range(CODES)],
                 [round(rows["pd"][code] * 1e6) for code in range(CODES)], [])


def write(table, path):
    lines = [f"# {comment}" for comment in table.comments]
    lines.append(f"{table.vdd_uv} {table.tap_hi_uv} {table.tap_lo_uv}")
    for code in range(CODES):
        lines.append(f"{code} {table.pu_uv[code]} {table.pd_uv[code]}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """A replica table as written by write(); anything else raises TableError."""
    comments, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        try:
            values.append([int(field) for field in line.split()])
        except ValueError as error:
            raise TableError(f"{path}:{number}: not decimal integers: {line!r}") from error
    if not comments:
        raise TableError(f"{path}: no comment line naming its generator")
    if len(values) != CODES + 1 or len(values[0]) != 3:
        raise TableError(f"{path}: expected a supply line and {CODES} code lines")
    rows = values[1:]
    for expected, row in enumerate(rows):
        if len(row) != 3 or row[0] != expected:
            raise TableError(f"{path}: line for code {expected} reads {row}")
    vdd, high, low = values[0]
    return Table(vdd, high, low, [row[1] for row in rows], [row[2] for row in rows], comments)


def table(corner, folder, path=None):
    """Run the replica legs at every code at a corner and write the replica table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(corner)
    spice.run(deck(corner, folder, vdd), folder, "replica")
    rows = folder / ROWS
    if not rows.exists():
        raise TableError(f"{rows} was not written")
    result = parse(rows.read_text(errors="replace"), vdd)
    source = "signoff netlist" if os.environ.get("SIGNOFF_NETLIST") else "schematic"
    temp = os.environ.get("SIGNOFF_TEMP", spice.corners()[corner]["temp"])
    result.comments = [
        f"written by sst_tx/replica.py, corner {corner}, {temp} C, {source} of tx_replica and tx_zqref",
        f"zq_pu: pull-up copy against {R_REF:.0f} ohm to vss; zq_pd: pull-down copy against"
        f" {R_REF:.0f} ohm to vdd; microvolts",
    ]
    return write(result, path or folder / f"replica_{corner}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default build/replica/CORNER)")
    parser.add_argument("--out", help="table path (default in the run folder)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.BUILD / "replica" / args.corner)
    try:
        path = table(args.corner, folder, args.out)
    except (TableError, spice.SimulationError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
