#!/usr/bin/env python3
"""sst_tx logic benches in Icarus: the self-checking bench of tx_digital and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import balance, deemph  # noqa: E402

RTL = ["zqcal", "seq", "regs", "deemph_decode", "prbs_gen", "prbs_chk", "ser16to8", "tx_digital"]
BENCHES = {
    "logic": {"sources": ["replica_model", "tx_harness", "tx_digital_tb"],
              "figures": ["logic.failures", "logic.cal_fail_cases"]},
    "reset": {"sources": ["reset_tb"],
              "figures": ["reset.unknown_outputs", "reset.outputs_checked", "reset.failed_checks"]},
}
# the corners' tables, and slow at -40 C for a recalibration onto the weak track
TABLES = {corner: ROOT / "tests" / "cases" / f"replica_{corner}.txt" for corner in ("tt", "slow", "fast", "cold")}

ENABLES_LINE = re.compile(r"^deemph: pu=(\d+) pd=(\d+) track=(\d+) setting=(\d+) enables=([01]{21})$", re.M)
BALANCE_LINE = re.compile(r"^balance: track=(\d+) setting=(\d+) code=([01]{8})$", re.M)
# Icarus only warns when $readmemb can't open or read its file
READMEM_TROUBLE = re.compile(r"\$readmem[bh].*(unable|not enough|too many|error)", re.I)


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """The named `name = integer` figures of a log, each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{name}: printed {len(values)} times, expected once")
        found[name] = int(values[0])
    return found


def enable_mismatches(text):
    """(pu, pd, setting) cases whose full-swing enables from the RTL differ from sst_tx.deemph.enables.

    Each line carries the driver's codes and the shunt track it had with them. Every code pair
    printed must carry each of settings 0 to 16 equally often, and the pairs together must reach
    every track of the table.
    """
    groups = {}
    for pu, pd, track, setting, bits in ENABLES_LINE.findall(text):
        if int(track) >= len(deemph.TRACKS):
            raise BenchError(f"codes {pu}/{pd}: track {track} does not exist")
        groups.setdefault((int(pu), int(pd), deemph.TRACKS[int(track)]), []).append((int(setting), bits))
    if not groups:
        raise BenchError("no enables lines")
    for (pu, pd, track), lines in groups.items():
        settings = sorted(setting for setting, _ in lines)
        repeats = len(lines) // len(deemph.SETTINGS)
        if settings != sorted(list(deemph.SETTINGS) * repeats) or not repeats:
            raise BenchError(f"codes {pu}/{pd} on the {track} track: expected each of settings 0 to 16 "
                             f"equally often, got {len(lines)} lines")
    tracks = {track for _, _, track in groups}
    if tracks != set(deemph.TRACKS):
        raise BenchError(f"enables printed for tracks {sorted(tracks)} only")
    wrong = []
    for (pu, pd, track), lines in sorted(groups.items()):
        for setting, bits in lines:
            expected = deemph.enables(setting, pu, pd, track=track)
            # the bench prints the vector MSB first, so port order runs from the right
            printed = {pin: int(bit) for pin, bit in zip(deemph.ENABLE_PINS, reversed(bits))}
            if printed != expected:
                wrong.append((pu, pd, setting))
    return wrong


def balance_mismatches(text, path=None):
    """(track, setting) cases whose balance code from the RTL differs from the balance table.

    Every track must be printed, each with every one of settings 0 to 16.
    """
    table = balance.load(path)
    printed = {}
    for track, setting, bits in BALANCE_LINE.findall(text):
        track, setting = int(track), int(setting)
        if track >= len(deemph.TRACKS) or setting not in deemph.SETTINGS:
            raise BenchError(f"balance line of track {track} setting {setting} is outside the table")
        printed.setdefault(track, {}).setdefault(setting, set()).add(int(bits, 2))
    if sorted(printed) != list(range(len(deemph.TRACKS))):
        raise BenchError(f"balance codes printed for tracks {sorted(printed)}, expected all three")
    wrong = []
    for track, settings in sorted(printed.items()):
        if sorted(settings) != list(deemph.SETTINGS):
            raise BenchError(f"track {track}: balance codes of settings {sorted(settings)} only")
        for setting, codes in sorted(settings.items()):
            if codes != {balance.word(table[deemph.TRACKS[track]][setting])}:
                wrong.append((track, setting))
    return wrong


def run(name, folder, rtl=ROOT / "rtl"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    bench = BENCHES[name]
    sources = [Path(rtl) / f"{module}.sv" for module in RTL]
    sources += [Path(rtl) / "tb" / f"{module}.sv" for module in bench["sources"]]
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    arguments = []
    if name == "logic":
        for corner, path in TABLES.items():
            if not path.is_file():
                raise BenchError(f"{path}: no replica table")
            arguments.append(f"+table_{corner}={path}")

    # the RTL reads rtl/deemph_table.mem from the project's root
    result = subprocess.run(["vvp", "-n", str(image.resolve()), *arguments], capture_output=True,
                            text=True, cwd=Path(rtl).parent)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{log[-2000:]}")
    if READMEM_TROUBLE.search(log):
        raise BenchError(f"a table was not read:\n{READMEM_TROUBLE.search(log).group(0)}")
    if "$finish called" not in log:
        raise BenchError("the bench did not finish")

    found = figures(log, bench["figures"])
    # a failed check of the reset test has no row of its own, so it fails the bench
    if found.pop("reset.failed_checks", 0):
        raise BenchError("reset test checks failed:\n" + "\n".join(re.findall(r"^FAIL: .*$", log, re.M)))
    if name == "logic":
        wrong = enable_mismatches(log)
        for pu, pd, setting in wrong:
            print(f"FAIL: codes {pu}/{pd} setting {setting}: RTL enables differ from sst_tx.deemph.enables")
        found["logic.failures"] += len(wrong)
        wrong = balance_mismatches(log, Path(rtl) / "balance_table.mem")
        for track, setting in wrong:
            print(f"FAIL: track {track} setting {setting}: RTL balance code differs from the balance table")
        found["logic.failures"] += len(wrong)
    return log, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic/BENCH)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="RTL folder, for planted copies")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / args.bench

    try:
        log, found = run(args.bench, folder, Path(args.rtl))
    except BenchError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("case ", "FAIL", "unknown")):
            print(line)
    # signoff reads each figure under its name within the bench
    for name, value in found.items():
        print(f"{name.split('.', 1)[1]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
