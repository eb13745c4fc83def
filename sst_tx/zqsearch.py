"""Driver codes from the zqcal RTL, run in Icarus against a replica table."""

import argparse
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "zqcal.sv", ROOT / "rtl" / "tb" / "replica_model.sv",
           ROOT / "rtl" / "tb" / "zqsearch_tb.sv"]
CODES = range(64)

RESULT = re.compile(r"^zqsearch: pu=(\d+) pd=(\d+) fail=([01]) cycles=(\d+)$", re.M)
DETAIL = re.compile(r"^zqsearch: rep_pu=(\d+) rep_pd=(\d+) balance_pu_mlsb=(-?\d+) "
                    r"balance_pd_mlsb=(-?\d+) offset_uv=(-?\d+)$", re.M)


class TableError(ValueError):
    pass


class SearchError(RuntimeError):
    pass


def read_table(path):
    """The table as (vdd_uv, tap_hi_uv, tap_lo_uv, pu_uv list, pd_uv list), checked.

    After the comment lines come `VDD_UV TAP_HI_UV TAP_LO_UV` and then
    `CODE PU_PIN_UV PD_PIN_UV` for codes 0 to 63, all in microvolts.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such replica table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise TableError(f"{path}:{number}: not decimal integers: {text!r}")
        rows.append((number, [int(field) for field in fields]))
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
    return vdd, tap_hi, tap_lo, pu, pd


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


def find_codes(table_path, folder, offset_mv=0.0):
    """Run one calibration (pull-up step, then pull-down step) on the table."""
    table_path = Path(table_path).resolve()
    read_table(table_path)
    image = build(folder)
    offset_uv = round(float(offset_mv) * 1000)
    run = subprocess.run(["vvp", "-n", str(image), f"+table={table_path}", f"+offset_uv={offset_uv}"],
                         capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    (Path(folder) / "zqsearch.log").write_text(output)
    result, detail = RESULT.search(output), DETAIL.search(output)
    if run.returncode != 0 or result is None or detail is None:
        raise SearchError(f"the search did not finish (exit {run.returncode}):\n{output}")

    pu, pd, fail, cycles = (int(value) for value in result.groups())
    rep_pu, rep_pd, balance_pu, balance_pd, offset_uv = (int(value) for value in detail.groups())
    return {"pu": pu, "pd": pd, "fail": fail, "offset_mv": offset_uv / 1000, "cycles": cycles,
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
