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
# all codes 0, then each leg set alone at the top code
TOP = balance.CODES[-1]
ZERO = balance.Code(*(0 for _ in balance.CLASSES))
PROBES = (ZERO,) + tuple(balance.Code(*(TOP if i == k else 0 for i in range(len(balance.CLASSES))))
                         for k in range(len(balance.CLASSES)))
SETTING = supply.SETTING
FIGURE_NAMES = ("ripple_pct", "pu_code", "pd_code", "track") + tuple(f"balance_{name}" for name in balance.CLASSES)
# the supply bench's classes of the bits that each leg set serves
SERVED = {"steady": ("steady_after_transition", "steady_after_steady"), "trans_steady": ("transition_after_steady",)}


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


def probe_name(code):
    return "code" + "_".join(str(part) for part in code)


def bench(corner, temp, code, folder, netlist):
    """One supply-bench run on the extracted output stage, with its figures and each bit's charge."""
    folder = Path(folder)
    env = dict(os.environ, SST_TX_DRAWN="1", PYTHONPATH=str(ROOT))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        env.pop(name, None)
    env["SIGNOFF_NETLIST"] = str(netlist)
    command = [sys.executable, str(ROOT / "benches" / "supply.py"), "--corner", corner, "--temp", f"{temp:g}",
               "--bal", ",".join(str(part) for part in code), "--folder", str(folder)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise GeneratorError(f"supply at {corner}, {temp:g} C, codes {tuple(code)} failed: {result.stderr[-1500:]}")
    return finished(corner, temp, code, folder, read_figures(result.stdout))


def finished(corner, temp, code, folder, figures):
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise GeneratorError(f"supply at {corner}, {temp:g} C printed no {', '.join(missing)}")
    ran = tuple(int(figures[f"balance_{name}"]) for name in balance.CLASSES)
    if ran != tuple(code):
        raise GeneratorError(f"supply at {corner}, {temp:g} C ran codes {ran}, not {tuple(code)}")
    indices, bits, charges = supply.read_charges(folder / supply.CHARGES)
    return {"figures": figures, "indices": indices, "bits": bits, "charges": charges}


def point_model(runs):
    """Each bit's charge at codes 0 and its step per code of each class, from the probe runs of one point.

    The legs are copies of one unit, so each leg set's bleed is linear in its code to the accuracy
    of the runs. Every run must see the same codes, track and bits. runs maps each probe to its run.
    """
    zero = runs[PROBES[0]]
    for probe in PROBES[1:]:
        run = runs[probe]
        for name in ("pu_code", "pd_code", "track"):
            if run["figures"][name] != zero["figures"][name]:
                raise GeneratorError(f"the probe runs found different {name}")
        if not (np.array_equal(run["indices"], zero["indices"]) and np.array_equal(run["bits"], zero["bits"])):
            raise GeneratorError("the probe runs measured different bits")
    base = zero["charges"]
    steps = np.array([(runs[probe]["charges"] - base) / TOP for probe in PROBES[1:]])
    return base, steps


def charges_at(base, steps, code):
    return base + np.asarray(code, dtype=float) @ steps


def ripple_at(base, steps, code):
    """Predicted ripple in % at one set of codes, or at each row of an array of them."""
    charges = charges_at(base, steps, code)
    means = charges.mean(axis=-1, keepdims=True)
    ripple = np.max(np.abs(charges - means), axis=-1) / means[..., 0] * 100
    return float(ripple) if np.ndim(ripple) == 0 else ripple


def class_masks(bits, indices):
    """The measured bits of each of the supply bench's four classes, against the bench's own pattern."""
    stream = supply.pattern()
    indices = np.asarray(indices)
    if indices.min() < 2 or indices.max() >= stream.size or not np.array_equal(stream[indices], bits):
        raise GeneratorError("the measured bits are not the supply bench's pattern")
    names = supply.classify(stream, indices)
    return {name: names == name for name in supply.CLASSES}


def all_codes():
    grid = np.array(np.meshgrid(*[list(balance.CODES)] * len(balance.CLASSES), indexing="ij"))
    return grid.reshape(len(balance.CLASSES), -1).T


def setting16_codes(models):
    """The codes of setting 16 on each track that hold the lowest worst ripple over its points.

    A tie goes to the lowest sum of codes (the least bleed current), then to the first in order.
    """
    candidates = all_codes()
    chosen = {}
    for track in deemph.TRACKS:
        members = [model for model in models if model["track"] == track]
        if not members:
            raise GeneratorError(f"no point ran on the {track} track, so its setting 16 has no run")
        worst = np.max([ripple_at(model["base"], model["steps"], candidates) for model in members], axis=0)
        best = worst.min()
        ties = np.flatnonzero(worst <= best + 1e-9)
        pick = ties[np.argmin(candidates[ties].sum(axis=1))]
        chosen[track] = (balance.Code(*(int(part) for part in candidates[pick])), float(best))
    return chosen


def served(masks, name):
    """The bits that a leg set serves, from the supply bench's class masks."""
    return np.logical_or.reduce([masks[member] for member in SERVED[name]])


def rule_codes(track, models, code16):
    """Codes of settings 0 to 15 on a track by the rule below, setting 16 from the runs.

    A transition bit draws Q_dc + q_sw whatever the setting. A non-transition bit of a row with
    neutral fraction x and split fraction s draws (1 - x^2 + 2s) Q_dc of DC, so its class's need
    moves by (x^2 - 2s) Q_dc from that of setting 16, with Q_dc from the code-0 non-transition
    bits after non-transition bits. The transition-after-non-transition set makes up the settling of
    the shunted segments, so its code scales with x. Each class's step is the charge that one code
    adds for each bit of its class.
    """
    rows = deemph.load()[track]
    members = [model for model in models if model["track"] == track]
    settled = np.mean([m["base"][m["masks"]["steady_after_steady"]].mean() for m in members])
    dc = settled / (1 - deficit_fraction(rows[SETTING]))
    steps = {}
    for index, name in enumerate(balance.CLASSES):
        steps[name] = np.mean([m["steps"][index].sum() / served(m["masks"], name).sum() for m in members])
        if not steps[name] > 0:
            raise GeneratorError(f"{track} track: a {name} code step adds {steps[name]:.3g} C")
    x16 = neutral_fractions(rows[SETTING])[0]
    codes = []
    for setting in deemph.SETTINGS:
        parts = []
        for name, value in zip(balance.CLASSES, code16):
            if name == "trans_steady":
                need = value * steps[name] * neutral_fractions(rows[setting])[0] / x16
            else:
                need = value * steps[name] + (deficit_fraction(rows[setting]) - deficit_fraction(rows[SETTING])) * dc
            parts.append(int(np.clip(round(need / steps[name]), balance.CODES[0], balance.CODES[-1])))
        codes.append(balance.Code(*parts))
    codes[SETTING] = code16
    return codes, {"dc_pc": dc * 1e12, **{f"{name}_step_pc": step * 1e12 for name, step in steps.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "balance_table"))
    parser.add_argument("--out", default=str(balance.TABLE))
    parser.add_argument("--netlist", help="leaf netlists to run on, in place of a new snapshot of build/netlist")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    jobs = [(corner, temp, code) for corner, temp in POINTS for code in PROBES]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        os.environ["SST_TX_DRAWN"] = "1"
        netlist = Path(args.netlist).resolve() if args.netlist else snapshot(folder)
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            futures = {job: pool.submit(bench, *job, folder / f"{job[0]}_{job[1]:g}C_{probe_name(job[2])}", netlist)
                       for job in jobs}
            runs = {job: future.result() for job, future in futures.items()}
    except (GeneratorError, supply.SupplyError, spice.SimulationError, OSError) as error:
        print(f"balance-table: {error}", file=sys.stderr)
        return 1
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    models = []
    try:
        for corner, temp in POINTS:
            base, steps = point_model({probe: runs[(corner, temp, probe)] for probe in PROBES})
            zero = runs[(corner, temp, PROBES[0])]
            figures = zero["figures"]
            models.append({"corner": corner, "temp": temp, "track": deemph.TRACKS[int(figures["track"])],
                           "pu": int(figures["pu_code"]), "pd": int(figures["pd_code"]), "base": base,
                           "steps": steps, "masks": class_masks(zero["bits"], zero["indices"])})
        chosen = setting16_codes(models)
        blocks, rules = {}, {}
        for track in deemph.TRACKS:
            blocks[track], rules[track] = rule_codes(track, models, chosen[track][0])
    except (GeneratorError, deemph.TableError) as error:
        print(f"balance-table: {error}", file=sys.stderr)
        return 1

    order = ", ".join(balance.CLASSES)
    header = ["Balance table for $readmemb: tx_balance codes by track block (nominal, strong, weak) and setting 0 to 16.",
              "Generated by benches/balance_table.py (make balance-table) from its own supply-bench runs on the",
              f"extracted output stage at setting {SETTING}: codes 0 and each leg set alone at code {TOP}, at the",
              f"{len(POINTS)} points below ({len(jobs)} runs). Do not edit by hand.",
              f"Setting {SETTING}'s codes ({order}) were fitted at these {len(POINTS)} points, the lowest worst",
              "ripple that superposition of the runs predicts over each track's points:"]
    for model in models:
        code = chosen[model["track"]][0]
        header.append(f"  {model['corner']} {model['temp']:g} C, codes {model['pu']}/{model['pd']}, {model['track']}: "
                      f"{ripple_at(model['base'], model['steps'], ZERO):.2f}% at codes 0, "
                      f"{ripple_at(model['base'], model['steps'], code):.2f}% at codes {tuple(code)}")
    header.append("Settings 0 to 15 by rule from the setting-16 codes (benches/balance_table.py, rule_codes):")
    for track in deemph.TRACKS:
        rule = rules[track]
        steps = ", ".join(f"{rule[f'{name}_step_pc']:.4f}" for name in balance.CLASSES)
        header.append(f"  {track}: Q_dc {rule['dc_pc']:.3f} pC, steps {steps} pC")
    Path(args.out).write_text(balance.text(blocks, header))
    balance.load(args.out)

    for line in header:
        print(line)
    cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
