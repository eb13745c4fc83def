"""ngspice runs on the IHP SG13G2 kit at the project's corners."""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
NETLIST_DIR = BUILD / "netlist"
LIMITS = ROOT / "signoff" / "sst_tx.limits.toml"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The kit's rppd and rhigh print these on every run where a leg carries more than the
# model's vmax, each behind the OSDI instance that raised it. They are kept apart by
# their exact text so that any other warning shows.
KNOWN_WARNINGS = (
    "WARNING: V(i1,c) voltage is greater than specified by vmax",
    "WARNING: V(i2,c) voltage is greater than specified by vmax",
)
OSDI_PREFIX = re.compile(r"^OSDI\(debug\) \S+: ")

# Blocks drawn in layout/. `make layout` extracts them, and SST_TX_DRAWN=1 makes a bench run
# outside signoff simulate the extraction in place of the schematic, as signoff does.
DRAWN = {"tx_outstage": BUILD / "layout" / "tx_outstage.spice"}
# A resistor body in the extraction is a node joined to the rest by capacitance only; the
# configurations in signoff/ give the same option.
DRAWN_OPTIONS = ".option rshunt=1e12"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


# ngspice runs started by this process, and by its parallel workers once they have ended
RUNS = {"count": 0}


def run_count():
    return RUNS["count"]


def add_runs(count):
    RUNS["count"] += count


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def use_drawn():
    """True when SST_TX_DRAWN asks for the extraction of the drawn blocks."""
    value = os.environ.get("SST_TX_DRAWN", "")
    if value not in ("", "0", "1"):
        raise SimulationError(f"SST_TX_DRAWN must be 0 or 1, not {value!r}")
    return value == "1"


def cell_netlist(cell):
    """The netlist of one leaf cell: its schematic, or the extraction of a drawn block."""
    if cell in DRAWN and use_drawn():
        path = DRAWN[cell]
        if not path.exists():
            raise SimulationError(f"no extraction of {cell}: run make layout")
        return path
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.exists():
        raise SimulationError(f"no netlist for {cell}: run make netlists")
    return path


def header(corner_name):
    """Model and corner lines for one corner, as a deck header."""
    corner = corners()[corner_name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* corner {corner_name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if use_drawn():
        lines.append(DRAWN_OPTIONS)
    return "\n".join(lines) + "\n"


def spiceinit_dir():
    """A folder holding a .spiceinit that loads the kit's compiled models.

    signoff hands its own folder to ngspice through SPICE_USERINIT_DIR; outside
    signoff we write an equal one under build/.
    """
    if os.environ.get("SPICE_USERINIT_DIR"):
        return Path(os.environ["SPICE_USERINIT_DIR"])
    folder = BUILD / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    text = "\n".join(lines) + "\n"
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != text:
        init.write_text(text)
    return folder


def header_file(corner_name, folder):
    """The header to include: signoff's own under signoff, else ours."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header(corner_name))
    return path


def header_at(corner_name, folder, temp=None):
    """The run's header, or a copy of it at another temperature where temp is given."""
    header = header_file(corner_name, folder)
    if temp is None:
        return Path(header)
    lines = Path(header).read_text().splitlines()
    if sum(line.lower().startswith(".temp ") for line in lines) != 1:
        raise SimulationError(f"{header} does not hold exactly one .temp line")
    lines = [f".temp {temp:g}" if line.lower().startswith(".temp ") else line for line in lines]
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_temp(header):
    """The temperature that a header's .temp line sets, as written."""
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".temp "):
            return line.split()[1]
    raise SimulationError(f"{header} holds no .temp line")


def netlist_file(cells, folder):
    """The leaf cells' netlists: signoff's own under signoff, else build/netlist."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    parts = [cell_netlist(cell).read_text() for cell in cells]
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def warnings(log_text):
    """The known resistor warnings counted, and every other warning line of a log."""
    known = 0
    others = []
    for line in log_text.splitlines():
        if OSDI_PREFIX.sub("", line.strip()) in KNOWN_WARNINGS:
            known += 1
        elif "warning" in line.lower():
            others.append(line.strip())
    return known, others


def run(deck_text, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return its printed figures.

    Any ngspice error, a missing or failed measure, or a non-zero exit raises
    SimulationError, so a run that did not finish is never read as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(spiceinit_dir())
    add_runs(1)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    return read_log(deck, log, result.returncode)


def read_log(deck, log, returncode=0):
    """The figures of a run's log; SimulationError on an error line or a non-zero exit."""
    text = Path(log).read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|failed|not found|singular|timestep too small|aborted",
                             line, re.IGNORECASE)
                and "warning" not in line.lower()]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit {returncode}"
        raise SimulationError(f"{deck}: {detail}")
    _, others = warnings(text)
    for line in dict.fromkeys(others):
        print(f"{deck.name}: {line}", file=sys.stderr)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
