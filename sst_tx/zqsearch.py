"""Driver codes and shunt track from the zqcal RTL, run in Icarus against a replica table."""

import argparse
import re
import shutil
import subprocess
from pathlib import Path

from sst_tx import deemph

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "zqcal.sv", ROOT / "rtl" / "tb" / "replica_model.sv",
           ROOT / "rtl" / "tb" / "zqsearch_tb.sv"]
CODES = range(64)
TRACKS = deemph.TRACKS

RESULT = re.compile(r"^zqsearch: pu=(\d+) pd=(\d+) track=(\d+) fail=([01]) cycles=(\d+)$", re.M)
OUTSIDE = re.compile(r"^zqsearch: shunt step outside the window (\d+) times$", re.M)
DETAIL = re.compile(r"^zqsearch: rep_pu=(\d+) rep_pd=(\d+) balance_pu_mlsb=(-?\d+) "
                    r"balance_pd_mlsb=(-?\d+) offset_uv=(-?\d+)$", re.M)


class TableError(ValueError):
    pass


class SearchError(RuntimeError):
    pass


def read_table(path):
    """The table as (vdd_uv, tap_hi_uv, tap_lo_uv, pu_uv list, pd_uv list, shunt), checked.

    After the comment lines come `VDD_UV TAP_HI_UV TAP_LO_UV`, then
    `CODE PU_PIN_UV PD_PIN_UV` for codes 0 to 63, then `shunt TAP_WEAK_UV
    TAP_STRONG_UV` and `shunt PU PD ZQ_PU_UV ZQ_PD_UV` for a window of code pairs,
    all in microvolts. shunt is (tap_weak_uv, tap_strong_uv, {(pu, pd): zq_pu_uv},
    {(pu, pd): zq_pd_uv}).
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such replica table")
    rows, shunt_rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        target = rows
        if fields[0] == "shunt":
            target, fields = shunt_rows, fields[1:]
        elif shunt_rows:
            raise TableError(f"{path}:{number}: a code line after the shunt rows: {text!r}")
        if not fields or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise TableError(f"{path}:{number}: not decimal integers: {text!r}")
        target.append((number, [int(field) for field in fields]))
    if not rows:
        raise TableError(f"{path}: empty replica table")

    number, levels = rows[0]
    if len(levels) != 3:
        raise TableError(f"{path}:{number}: the level line needs VDD_UV TAP_HI_UV TAP_LO_UV")
    vdd, tap_hi, tap_lo = levels
    if not 0 < tap_lo < tap_hi < vdd:
        raise TableError(f"{path}:{number}: levels out of order: {levels}")

    codes = rows[1:]
    if len(codes) != len(CODES):
        raise TableError(f"{path}: {len(codes)} code lines, expected {len(CODES)}")
    pu, pd = [], []
    for code, (number, fields) in zip(CODES, codes):
        if len(fields) != 3 or fields[0] != code:
            raise TableError(f"{path}:{number}: expected `{code} PU_PIN_UV PD_PIN_UV`")
        if not all(0 <= value <= vdd for value in fields[1:]):
            raise TableError(f"{path}:{number}: pin voltage outside 0 to vdd")
        pu.append(fields[1])
        pd.append(fields[2])

    if not shunt_rows:
        raise TableError(f"{path}: no shunt step rows")
    number, taps = shunt_rows[0]
    if len(taps) != 2 or not tap_lo < taps[1] < taps[0] < vdd:
        raise TableError(f"{path}:{number}: the shunt tap line needs TAP_WEAK_UV > TAP_STRONG_UV inside the taps")
    pins, pd_pins = {}, {}
    for number, fields in shunt_rows[1:]:
        if len(fields) != 4 or not all(code in CODES for code in fields[:2]):
            raise TableError(f"{path}:{number}: expected `shunt PU PD ZQ_PU_UV ZQ_PD_UV`")
        if tuple(fields[:2]) in pins:
            raise TableError(f"{path}:{number}: code pair {fields[0]}/{fields[1]} twice")
        if not all(0 <= value <= vdd for value in fields[2:]):
            raise TableError(f"{path}:{number}: pin voltage outside 0 to vdd")
        pins[tuple(fields[:2])] = fields[2]
        pd_pins[tuple(fields[:2])] = fields[3]
    if not pins:
        raise TableError(f"{path}: no shunt step pins")
    return vdd, tap_hi, tap_lo, pu, pd, (taps[0], taps[1], pins, pd_pins)


def build(folder):
    """Compile the search bench into folder and return the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SearchError(f"{tool} is not installed")
    image = folder / "zqsearch.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SearchError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return image


# faults of the replica model's shunt step, as rtl/tb/replica_model.sv numbers them
SHUNT_FAULTS = {"none": 0, "open": 1, "swapped": 2, "stuck": 3}


def find_codes(table_path, folder, offset_mv=0.0, shunt_fault="none"):
    """Run one calibration (pull-up step, pull-down step, shunt step) on the table.

    shunt_fault plants a fault of the replica model in the shunt step, for tests of the step.
    """
    if shunt_fault not in SHUNT_FAULTS:
        raise ValueError(f"no shunt fault {shunt_fault!r}; the faults are {', '.join(SHUNT_FAULTS)}")
    table_path = Path(table_path).resolve()
    read_table(table_path)
    folder = Path(folder).resolve()
    image = build(folder)
    offset_uv = round(float(offset_mv) * 1000)
    run = subprocess.run(["vvp", "-n", str(image), f"+table={table_path}", f"+offset_uv={offset_uv}",
                          f"+shunt_fault={SHUNT_FAULTS[shunt_fault]}"],
                         capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    (Path(folder) / "zqsearch.log").write_text(output)
    result, detail, outside = RESULT.search(output), DETAIL.search(output), OUTSIDE.search(output)
    if run.returncode != 0 or result is None or detail is None or outside is None:
        raise SearchError(f"the search did not finish (exit {run.returncode}):\n{output}")
    if int(outside.group(1)):
        raise SearchError(f"the shunt step ran on codes outside the table's window:\n{output}")

    pu, pd, track, fail, cycles = (int(value) for value in result.groups())
    if track >= len(TRACKS):
        raise SearchError(f"the search ended on track {track}, which does not exist")
    rep_pu, rep_pd, balance_pu, balance_pd, offset_uv = (int(value) for value in detail.groups())
    return {"pu": pu, "pd": pd, "track": TRACKS[track], "fail": fail, "offset_mv": offset_uv / 1000, "cycles": cycles,
            "rep_pu": rep_pu, "rep_pd": rep_pd,
            "balance_pu": balance_pu / 1000, "balance_pd": balance_pd / 1000}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--folder", default="build/zqsearch")
    parser.add_argument("--offset-mv", type=float, default=0.0)
    args = parser.parse_args()
    codes = find_codes(args.table, args.folder, args.offset_mv)
    for key, value in codes.items():
        print(f"zqsearch.{key} = {value}")


if __name__ == "__main__":
    main()
