"""Replica tables: the ZQ pins of tx_replica at every code and in the shunt step, with the taps."""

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

# The shunt step runs on the codes that the two searches found, which land within a code or two
# of the balance, so the table holds the step's pin over a window of code pairs around it.
WINDOW = 3
SHUNT_ROWS = "replica_shunt_rows.txt"
SHUNT_ROW = re.compile(r"^shunt (\d+) (\d+) ([01]) (\S+) (\S+) (\S+)\s*$")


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
    tap_weak_uv: int = None
    tap_strong_uv: int = None
    shunt_uv: dict = None
    shunt_pd_uv: dict = None


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[corner]["vdd"])


PINS = [f"rep_pu{bit}" for bit in range(BITS)] + [f"rep_pd{bit}" for bit in range(BITS)]


def circuit(corner, folder, title, vdd, temp=None, vddtx=None):
    header = spice.header_at(corner, folder, temp).resolve()
    netlist = Path(spice.netlist_file(CELLS, folder)).resolve()
    lines = [
        title,
        # Every op here follows a code change. The plain Newton pass from the last solution ran out
        # of its 100 iterations on all 128 rows of a table run (tt, 105 C) and gmin stepping found
        # each point, so that pass is skipped: the rows read within 1 uV and the run costs 9.5
        # CPU s against 21.4.
        # With the default sparse solver, gmin stepping ended on a false solution in 6 of the 2,034 ops
        # of the track check's nine points (an rppd's inner node left at exactly 1, 0.25 or 0.125 V
        # against its own end resistance, the pin 3 to 10 mV off). KLU reads every row as the plain
        # Newton pass does, at the same CPU.
        ".option klu",
        ".option noopiter",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vddtx vddtx 0 {vdd if vddtx is None else vddtx}",
        "vss vss 0 0",
        "xrep rep_en rep_step rep_shunt " + " ".join(PINS) + " zq_pu zq_pd vdd vddtx vss tx_replica",
        "xref tap_hi tap_lo rep_shunt rep_bound vdd vss vddtx tx_zqref",
        f"rrefpu zq_pu vss {R_REF}",
        f"rrefpd zq_pd vdd {R_REF}",
    ]

    # code and step pins
    for pin in ["rep_en", "rep_step", "rep_shunt", "rep_bound"] + PINS:
        lines.append(f"v{pin} {pin}_s 0 0")
        lines.append(f"r{pin} {pin}_s {pin} {PIN_OHM}")
    return lines


def code_lines(name, code, vdd):
    return [f"alter vrep_{name}{bit} dc = {vdd if (code >> bit) & 1 else 0.0}" for bit in range(BITS)]


def deck(corner, folder, vdd, temp=None, vddtx=None):
    lines = circuit(corner, folder, f"sst_tx replica table, {corner}", vdd, temp, vddtx)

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


def shunt_deck(corner, folder, vdd, pu_center, pd_center, temp=None, vddtx=None):
    """The shunt step's pins and tap at each code pair of the window, against both bounds."""
    lines = circuit(corner, folder, f"sst_tx replica shunt rows, {corner}", vdd, temp, vddtx)
    control = [".control", "set num_threads=1", f"alter vrep_en dc = {vdd}", f"alter vrep_shunt dc = {vdd}",
               f'echo "# {corner}" > {SHUNT_ROWS}']
    for pu in window(pu_center):
        control += code_lines("pu", pu, vdd)
        for pd in window(pd_center):
            control += code_lines("pd", pd, vdd)
            for bound in (0, 1):
                control.append(f"alter vrep_bound dc = {vdd * bound}")
                control.append("op")
                control.append(f'echo "shunt {pu} {pd} {bound} $&v(zq_pu) $&v(zq_pd) $&v(tap_hi)" >> {SHUNT_ROWS}')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def window(center):
    low = min(max(center - WINDOW, 0), CODES - 1 - 2 * WINDOW)
    return range(low, low + 2 * WINDOW + 1)


def balance_code(pins, tap):
    """The code whose pin is nearest the tap, the lower one on a tie."""
    return min(range(len(pins)), key=lambda code: (abs(pins[code] - tap), code))


def parse_shunt(text, vdd, pu_codes, pd_codes):
    """Both pins of the shunt step at every code pair of the window, and the two bound taps, in volts.

    Returns the weak and the strong tap and dicts of zq_pu and of zq_pd by code pair. Every pair
    must be there against both bounds, each bound's tap must read the same in every row within
    1 mV, because the codes do not move it, and neither pin may move with the bound select.
    """
    rows, pd_rows, taps = {}, {}, {0: [], 1: []}
    for line in text.splitlines():
        match = SHUNT_ROW.match(line.strip())
        if not match:
            continue
        pu, pd, bound = (int(value) for value in match.groups()[:3])
        try:
            pin, pd_pin, tap = (float(value) for value in match.groups()[3:])
        except ValueError as error:
            raise TableError(f"unreadable shunt row: {line.strip()}") from error
        if (pu, pd, bound) in rows:
            raise TableError(f"shunt row {pu}/{pd} against bound {bound} appears twice")
        if not all(0.0 <= value <= vdd * 1.001 for value in (pin, pd_pin, tap)):
            raise TableError(f"shunt row {pu}/{pd}: voltage outside the supply of {vdd} V")
        rows[(pu, pd, bound)] = pin
        pd_rows[(pu, pd, bound)] = pd_pin
        taps[bound].append(tap)
    expected = {(pu, pd, bound) for pu in pu_codes for pd in pd_codes for bound in (0, 1)}
    if set(rows) != expected:
        missing = sorted(expected - set(rows))
        raise TableError(f"shunt rows missing or out of the window: {missing[:4] or sorted(set(rows) - expected)[:4]}")
    for bound, values in taps.items():
        if max(values) - min(values) > 1e-3:
            raise TableError(f"bound {bound} tap moves by {1e3 * (max(values) - min(values)):.2f} mV with the codes")
    weak, strong = (sum(taps[bound]) / len(taps[bound]) for bound in (0, 1))
    for pins, name in ((rows, "zq_pu"), (pd_rows, "zq_pd")):
        for (pu, pd, bound), pin in pins.items():
            if abs(pin - pins[(pu, pd, 1 - bound)]) > 1e-3:
                raise TableError(f"shunt row {pu}/{pd}: {name} moves with the bound select")
    pairs = [(pu, pd) for pu in pu_codes for pd in pd_codes]
    return (weak, strong, {pair: rows[pair + (0,)] for pair in pairs},
            {pair: pd_rows[pair + (0,)] for pair in pairs})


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
    if table.shunt_uv is not None:
        lines.append(f"shunt {table.tap_weak_uv} {table.tap_strong_uv}")
        if set(table.shunt_pd_uv or {}) != set(table.shunt_uv):
            raise TableError("the shunt rows need zq_pd at every code pair of zq_pu")
        for (pu, pd), uv in sorted(table.shunt_uv.items()):
            lines.append(f"shunt {pu} {pd} {uv} {table.shunt_pd_uv[(pu, pd)]}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """A replica table as written by write(); anything else raises TableError.

    After the code lines come `shunt TAP_WEAK_UV TAP_STRONG_UV` and the window's
    `shunt PU PD ZQ_PU_UV ZQ_PD_UV` rows, on a square window of consecutive codes.
    """
    comments, values, shunt = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        words = line.split()
        target = values
        if words[0] == "shunt":
            target, words = shunt, words[1:]
        elif shunt:
            raise TableError(f"{path}:{number}: a code line after the shunt rows: {line!r}")
        try:
            target.append([int(field) for field in words])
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
    if not shunt:
        raise TableError(f"{path}: no shunt step rows")
    if len(shunt[0]) != 2:
        raise TableError(f"{path}: the shunt tap line needs TAP_WEAK_UV TAP_STRONG_UV")
    weak, strong = shunt[0]
    if not 0 < strong < weak < vdd:
        raise TableError(f"{path}: shunt taps out of order: {shunt[0]}")
    pins, pd_pins = {}, {}
    for row in shunt[1:]:
        if len(row) != 4 or (row[0], row[1]) in pins or not all(0 <= value <= vdd for value in row[2:]):
            raise TableError(f"{path}: bad shunt row {row}")
        pins[(row[0], row[1])] = row[2]
        pd_pins[(row[0], row[1])] = row[3]
    pus = sorted({pu for pu, _ in pins})
    pds = sorted({pd for _, pd in pins})
    square = {(pu, pd) for pu in pus for pd in pds}
    if (not pins or set(pins) != square or pus != list(range(pus[0], pus[-1] + 1))
            or pds != list(range(pds[0], pds[-1] + 1))):
        raise TableError(f"{path}: the shunt rows are not a window of consecutive codes")
    return Table(vdd, high, low, [row[1] for row in rows], [row[2] for row in rows], comments,
                 weak, strong, pins, pd_pins)


def table(corner, folder, path=None, temp=None, vdd=None, vddtx=None):
    """Run the replica legs at every code at a corner and write the replica table.

    temp and vdd, where given, replace the corner's temperature and supply, and vddtx, where
    given, sets the replica legs' supply apart from vdd.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(corner) if vdd is None else float(vdd)
    vddtx = vdd if vddtx is None else float(vddtx)
    spice.run(deck(corner, folder, vdd, temp, vddtx), folder, "replica")
    rows = folder / ROWS
    if not rows.exists():
        raise TableError(f"{rows} was not written")
    result = parse(rows.read_text(errors="replace"), vdd)
    pu_center = balance_code(result.pu_uv, result.tap_hi_uv)
    pd_center = balance_code(result.pd_uv, result.tap_lo_uv)
    spice.run(shunt_deck(corner, folder, vdd, pu_center, pd_center, temp, vddtx), folder, "replica_shunt")
    rows = folder / SHUNT_ROWS
    if not rows.exists():
        raise TableError(f"{rows} was not written")
    weak, strong, pins, pd_pins = parse_shunt(rows.read_text(errors="replace"), vdd, window(pu_center),
                                              window(pd_center))
    result.tap_weak_uv, result.tap_strong_uv = round(weak * 1e6), round(strong * 1e6)
    result.shunt_uv = {pair: round(pin * 1e6) for pair, pin in pins.items()}
    result.shunt_pd_uv = {pair: round(pin * 1e6) for pair, pin in pd_pins.items()}
    source = "signoff netlist" if os.environ.get("SIGNOFF_NETLIST") else "schematic"
    if temp is None:
        temp = os.environ.get("SIGNOFF_TEMP", spice.corners()[corner]["temp"])
    supplies = f"{vdd:g} V" if vddtx == vdd else f"vdd {vdd:g} V, vddtx {vddtx:g} V"
    result.comments = [
        f"written by sst_tx/replica.py, corner {corner}, {float(temp):g} C, {supplies}, {source} of tx_replica"
        " and tx_zqref",
        f"zq_pu: pull-up copy against {R_REF:.0f} ohm to vss; zq_pd: pull-down copy against"
        f" {R_REF:.0f} ohm to vdd; microvolts",
        "shunt step: both copies on their codes and the shunt copy between the pins; the weak and strong"
        " bound taps, then zq_pu and zq_pd at each code pair",
    ]
    return write(result, path or folder / f"replica_{corner}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default build/replica/CORNER)")
    parser.add_argument("--out", help="table path (default in the run folder)")
    parser.add_argument("--temp", type=float, help="temperature (default the corner's)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.BUILD / "replica" / args.corner)
    try:
        path = table(args.corner, folder, args.out, temp=args.temp)
    except (TableError, spice.SimulationError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
