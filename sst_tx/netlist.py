"""Netlist the xschem leaf cells into build/netlist."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from sst_tx.spice import KIT, NETLIST_DIR, ROOT

XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"


def netlist(schematic, out_dir=NETLIST_DIR):
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / (schematic.stem + ".spice")
    if target.exists():
        target.unlink()

    # xschem exits 1 with no netlist where HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(out_dir), str(schematic)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"xschem failed on {schematic}: {result.stdout}{result.stderr}")
    text = target.read_text()
    if f".subckt {schematic.stem} " not in text or "\n.ends" not in text:
        raise RuntimeError(f"{target} holds no subcircuit {schematic.stem}")

    # xschem ends the file with .end, which would stop a deck that includes it
    lines = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    target.write_text("\n".join(lines) + "\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="*")
    parser.add_argument("--out", default=str(NETLIST_DIR))
    args = parser.parse_args(argv)
    schematics = args.schematics or sorted(str(p) for p in (ROOT / "cells").glob("*.sch"))
    if not schematics:
        print("no schematics found", file=sys.stderr)
        return 1
    for schematic in schematics:
        print(netlist(schematic, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
