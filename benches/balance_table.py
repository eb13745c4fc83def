#!/usr/bin/env python3
"""Write rtl/balance_table.mem from supply-bench runs at the ripple row's points."""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from sst_tx import balance, deemph, drivestate, replica, spice  # noqa: E402

# every corner at its own temperature and at both ends of the range
POINTS = (("tt", -40), ("tt", 25), ("tt", 105), ("slow", -40), ("slow", 105), ("fast", -40), ("fast", 105))
PROBES = (0, balance.CODES[-1])
SETTING = supply.SETTING
FIGURE_NAMES = ("ripple_pct", "pu_code", "pd_code", "track", "balance_code")


class GeneratorError(RuntimeError):
    pass


def neutral_fractions(row):
    """Neutral fraction x and split fraction s of a decode row."""
    neutral = deemph.weight(row)
    split = sum(deemph.WEIGHT[s] for s, m in row.items() if m == deemph.SPLIT_UP) * 2
    return neutral / 32, split / 32


def deficit_fraction(row):
    """DC charge a non-transition bit lacks against a full-swing bit, as a fraction of it (x^2 - 2s)."""
    x, s = neutral_fractions(row)
    return x * x - 2 * s


def snapshot(folder):
    """The driver's and the replica's leaf netlists, the drawn output stage's extraction among them, in one
    file that every run of the table reads, so that all points see the same cells."""
    os.environ["SST_TX_DRAWN"] = "1"
    cells = sorted(set(drivestate.driver_cells()) | set(replica.CELLS))
    return spice.netlist_file(cells, folder).resolve()


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench(corner, temp, code, folder, netlist, reuse=False):
    """One supply-bench run on the extracted output stage, with its figures and each bit's charge.

    With reuse, a run that already finished in folder is read instead of run again.
    """
    folder = Path(folder)
    if reuse and (folder / supply.FIGURES).exists() and (folder / supply.CHARGES).exists():
        return finished(corner, temp, code, folder, read_figures((folder / supply.FIGURES).read_text()))
    env = dict(os.environ, SST_TX_DRAWN="1", PYTHONPATH=str(ROOT))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        env.pop(name, None)
    env["SIGNOFF_NETLIST"] = str(netlist)
    command = [sys.executable, str(ROOT / "benches" / "supply.py"), "--corner", corner, "--temp", f"{temp:g}",
               "--bal", str(code), "--folder", str(folder)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise GeneratorError(f"supply at {corner}, {temp:g} C, code {code} failed: {result.stderr[-1500:]}")
    return finished(corner, temp, code, folder, read_figures(result.stdout))


def finished(corner, temp, code, folder, figures):
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise GeneratorError(f"supply at {corner}, {temp:g} C printed no {', '.join(missing)}")
    if int(figures["balance_code"]) != code:
        raise GeneratorError(f"supply at {corner}, {temp:g} C ran code {figures['balance_code']:g}, not {code}")
    indices, bits, charges = supply.read_charges(folder / supply.CHARGES)
    return {"figures": figures, "indices": indices, "bits": bits, "charges": charges}


def point_model(low, high):
    """Each bit's charge at code 0 and its step per code, from the runs at the two probe codes.

    The legs are copies of one unit, so the bleed is linear in the code to the accuracy of the
    runs. Both runs must see the same codes, track and bits.
    """
    for name in ("pu_code", "pd_code", "track"):
        if low["figures"][name] != high["figures"][name]:
            raise GeneratorError(f"the probe runs found different {name}")
    if not (np.array_equal(low["indices"], high["indices"]) and np.array_equal(low["bits"], high["bits"])):
        raise GeneratorError("the probe runs measured different bits")
    step = (high["charges"] - low["charges"]) / (PROBES[1] - PROBES[0])
    base = low["charges"] - PROBES[0] * step
    return base, step


def ripple_at(base, step, code):
    charges = base + code * step
    mean = charges.mean()
    return float(np.max(np.abs(charges - mean)) / mean * 100)


def classes(bits, indices):
    """Transition and non-transition masks of the measured bits, against the bench's own pattern."""
    stream = supply.pattern()
    indices = np.asarray(indices)
    if indices.min() < 1 or indices.max() >= stream.size or not np.array_equal(stream[indices], bits):
        raise GeneratorError("the measured bits are not the supply bench's pattern")
    now = stream[indices] != stream[indices - 1]
    return now, ~now


def setting16_codes(models):
    """The code of setting 16 on each track that holds the lowest worst ripple over its points."""
    chosen = {}
    for track in deemph.TRACKS:
        members = [model for model in models if model["track"] == track]
        if not members:
            raise GeneratorError(f"no point ran on the {track} track, so its setting 16 has no run")
        worst = {code: max(ripple_at(m["base"], m["step"], code) for m in members) for code in balance.CODES}
        best = min(worst.values())
        chosen[track] = (min(code for code in balance.CODES if worst[code] == best), best)
    return chosen


def rule_codes(track, models, code16):
    """Codes of settings 0 to 15 on a track by the rule below, setting 16 from the runs.

    A transition bit draws Q_dc + q_sw, a non-transition bit of a row with neutral fraction x and split
    fraction s draws (1 - x^2 + 2s) Q_dc. From the code-0 class means of the track's points at setting 16
    we take Q_dc and q_sw, and from the runs the charge of one code step. Setting k then gets the code
    nearest (q_sw + (x^2 - 2s) Q_dc) / step, within the code range.
    """
    rows = deemph.load()[track]
    members = [model for model in models if model["track"] == track]
    transition = np.mean([m["base"][m["transition"]].mean() for m in members])
    steady = np.mean([m["base"][m["steady"]].mean() for m in members])
    step = np.mean([m["step"][m["steady"]].mean() for m in members])
    if not step > 0:
        raise GeneratorError(f"{track} track: a code step adds {step:.3g} C to non-transition bits")
    dc = steady / (1 - deficit_fraction(rows[SETTING]))
    switching = transition - dc
    codes = []
    for setting in deemph.SETTINGS:
        need = switching + deficit_fraction(rows[setting]) * dc
        codes.append(int(np.clip(round(need / step), balance.CODES[0], balance.CODES[-1])))
    codes[SETTING] = code16
    return codes, {"dc_pc": dc * 1e12, "switching_pc": switching * 1e12, "step_pc": step * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "balance_table"))
    parser.add_argument("--out", default=str(balance.TABLE))
    parser.add_argument("--netlist", help="leaf netlists to run on, in place of a new snapshot of build/netlist")
    parser.add_argument("--reuse", action="store_true", help="read runs that already finished in the folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    jobs = [(corner, temp, code) for corner, temp in POINTS for code in PROBES]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        os.environ["SST_TX_DRAWN"] = "1"
        netlist = Path(args.netlist).resolve() if args.netlist else snapshot(folder)
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            futures = {job: pool.submit(bench, *job, folder / f"{job[0]}_{job[1]:g}C_code{job[2]}", netlist,
                                        args.reuse) for job in jobs}
            runs = {job: future.result() for job, future in futures.items()}
    except (GeneratorError, supply.SupplyError, spice.SimulationError, OSError) as error:
        print(f"balance-table: {error}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    models = []
    try:
        for corner, temp in POINTS:
            low, high = runs[(corner, temp, PROBES[0])], runs[(corner, temp, PROBES[1])]
            base, step = point_model(low, high)
            transition, steady = classes(low["bits"], low["indices"])
            figures = low["figures"]
            models.append({"corner": corner, "temp": temp, "track": deemph.TRACKS[int(figures["track"])],
                           "pu": int(figures["pu_code"]), "pd": int(figures["pd_code"]), "base": base,
                           "step": step, "transition": transition, "steady": steady})
        chosen = setting16_codes(models)
        blocks, rules = {}, {}
        for track in deemph.TRACKS:
            blocks[track], rules[track] = rule_codes(track, models, chosen[track][0])
    except (GeneratorError, deemph.TableError) as error:
        print(f"balance-table: {error}", file=sys.stderr)
        return 1

    header = ["Balance table for $readmemb: tx_balance code by track block (nominal, strong, weak) and setting 0 to 16.",
              "Generated by benches/balance_table.py (make balance-table) from supply-bench runs on the extracted",
              f"output stage at setting {SETTING}, codes {PROBES[0]} and {PROBES[1]} at each point. Do not edit by hand.",
              f"Setting {SETTING} takes the code with the lowest worst predicted ripple over its track's points:"]
    for model in models:
        code = chosen[model["track"]][0]
        header.append(f"  {model['corner']} {model['temp']:g} C, codes {model['pu']}/{model['pd']}, {model['track']}: "
                      f"{ripple_at(model['base'], model['step'], 0):.2f}% at code 0, "
                      f"{ripple_at(model['base'], model['step'], code):.2f}% at code {code}")
    header.append("Settings 0 to 15 by rule: code = (q_sw + (x^2 - 2s) Q_dc) / step, from the setting-16 runs:")
    for track in deemph.TRACKS:
        rule = rules[track]
        header.append(f"  {track}: Q_dc {rule['dc_pc']:.3f} pC, q_sw {rule['switching_pc']:.3f} pC, "
                      f"step {rule['step_pc']:.4f} pC")
    Path(args.out).write_text(balance.text(blocks, header))
    balance.load(args.out)

    for line in header:
        print(line)
    cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
