#!/usr/bin/env python3
"""Lane at several de-emphasis settings in parallel worker folders against the model's choice, as a table."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import lane  # noqa: E402

SETTINGS = (0, 4, 8, 10, 12, 14, 16)


def one(corner, setting, folder, timing, vdd, compare, codes, phase):
    """One lane run at the model's aggressor phase; any failure comes back as text for the table."""
    start = time.monotonic()
    try:
        blocks = lane.design(folder)
        chosen = lane.drive(setting, codes["pu"], codes["pd"], codes.get("track"))
        moved = lane.retime(corner, folder, blocks, timing, chosen)
        figures = lane.lane_run(corner, folder, blocks, chosen, moved, vdd, compare=compare,
                                aggressor_phase=phase)
        figures["cpu_s"] -= timing.cpu
        return setting, figures, None, time.monotonic() - start
    except Exception as error:  # noqa: BLE001  every failure is recorded
        return setting, None, f"{type(error).__name__}: {error}", time.monotonic() - start


def nominal(setting):
    try:
        from sst_tx import deemph
        return f"{deemph.nominal_db(setting):.2f}"
    except Exception:  # noqa: BLE001
        return "?"


def table(corner, source, compare, results, choice=None):
    lines = [
        f"# De-emphasis sweep at {corner}",
        "",
        f"The lane ({source}) carries PRBS7 through the channel with both aggressors switching, "
        f"and {compare} bits are compared at each setting. A run of this length proves no low "
        "error rate.",
        "",
        "| setting | nominal (dB) | bits | errors | eye height (mVppd) | eye width (UI) | latency (UI) | CPU (s) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for setting, figures, failure, _ in sorted(results, key=lambda row: row[0]):
        if figures is None:
            reason = " ".join(str(failure).replace("|", "/").split())
            lines.append(f"| {setting} | {nominal(setting)} | failed: {reason} | | | | | |")
            continue
        lines.append(
            f"| {setting} | {nominal(setting)} | {figures['bits']} | {figures['errors']} | "
            f"{figures['eye_height_mv']:.0f} | {figures['eye_width_ui']:.3f} | "
            f"{figures['latency_ui']} | {figures['cpu_s']:.0f} |")
    clean = [(figures["eye_height_mv"], setting) for setting, figures, _, _ in results
             if figures is not None and figures["errors"] == 0]
    lines.append("")
    if clean:
        height, setting = max(clean)
        lines.append(f"The largest error-free eye is {height:.0f} mVppd at setting {setting}.")
    else:
        lines.append("No setting ran error-free.")
    if choice is not None:
        lines.append(f"The model chose setting {choice.setting} with its aggressors "
                     f"{choice.aggressor_phase:.3g} UI after the victim's edges, where it estimates "
                     f"{choice.statistical.height * 1e3:.0f} mVppd at 1e-12.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settings", default=",".join(str(s) for s in SETTINGS),
                        help="comma-separated settings (default %(default)s)")
    parser.add_argument("--workers", type=int, default=2, help="parallel lanes (default 2)")
    parser.add_argument("--bits", type=int, default=lane.COMPARE_BITS,
                        help=f"bits compared in each lane (default {lane.COMPARE_BITS})")
    parser.add_argument("--folder", default=None, help="default build/deemph_sweep/CORNER")
    parser.add_argument("--table", default=None, help="default FOLDER/sweep.md")
    args = parser.parse_args(argv)

    settings = [int(text) for text in args.settings.split(",") if text.strip()]
    folder = Path(args.folder or ROOT / "build" / "deemph_sweep" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = lane.supply(args.corner)
        blocks = lane.design(folder)
        codes = lane.codes(args.corner, folder / "codes")
        timing = lane.timing_run(args.corner, folder / "timing", blocks, vdd,
                                 lane.drive(0, codes["pu"], codes["pd"], codes.get("track")))
        model, _ = lane.build_model(args.corner, folder / "model", blocks, timing, codes["pu"], codes["pd"],
                                    track=codes.get("track"))
        choice = lane.txmodel.train(model, lane.AGGRESSOR_PHASES)
    except Exception as error:  # noqa: BLE001
        print(f"deemph_sweep: block runs or model failed: {error}", file=sys.stderr)
        return 1

    with ProcessPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = [pool.submit(one, args.corner, setting, folder / f"s{setting}", timing, vdd, args.bits,
                               codes, choice.aggressor_phase)
                   for setting in settings]
        results = [future.result() for future in futures]

    text = table(args.corner, blocks.source, args.bits, results, choice)
    path = Path(args.table) if args.table else folder / "sweep.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    return 0 if all(figures is not None for _, figures, _, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
