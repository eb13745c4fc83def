#!/usr/bin/env python3
"""De-emphasis of every setting from the settled pad levels of tx_driver and from isolated non-transition bits."""

import math
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sst_tx import calibration, deemph, drivestate, lines as segment_lines, parallel, spice, wave  # noqa: E402
from sst_tx.drivestate import Load, State  # noqa: E402

STATES = ("transition_high", "transition_low", "steady_high", "steady_low")
STEADY = ("steady_high", "steady_low")
TRANSITIONS = ("transition_high", "transition_low")
POLARITIES = ("high", "low")

# vmid's decoupling settles through the shunt legs. A setting's first non-transition state takes
# the charge of the legs that start or stop shunting (up to 30 mV on vmid at slow and -40 C), which
# decays in 1 to 4 ns where s2a or a larger segment shunts. With s1 alone shunting it takes 20 to
# 45 ns there, so both states of such a row are held VMID_HOLD and are still not fully settled.
# The second polarity keeps the same shunt legs and the balance of vmid, so only the pads' swing
# moves it. Holds of 9 and 5 ns with the pin edge below, in place of 12 and 7 ns with a 100 ps
# edge, moved no setting's de-emphasis by more than 0.002 dB in runs on the extracted output
# stage at tt, slow and fast at -40 C and 105 C.
VMID_HOLD = 9e-9
SECOND_HOLD = 5e-9
# The enables and codes step with the segment lines' 40 ps edge, so that a change of state sets one
# pair of breakpoints and not two.
SETTLED_PIN_EDGE = 40e-12


# s8 alone, held so that each leg drops vdd/4 with the 200 ohm leg at its target
S8_DRIVE = ("s8_drive",)
S8_SHUNT = ("s8_shunt",)
S8_DRIVE_LOAD = Load("hold", 200.0, 0.5)
S8_SHUNT_LOAD = Load("hold", 200.0, 1.0, 0.0)
# The shunt leg alone charges vmid through its weak gate, slowest at ss and -40 C.
S8_SHUNT_HOLD = 12e-9

# isolated non-transition bits: 0011 repeated, so every other bit is a one-bit run of either polarity
UI = 400e-12
ISOLATED_PERIOD = (0, 0, 1, 1)
ISOLATED_SETTINGS = tuple(deemph.SETTINGS[1:])
ISOLATED_START = 0.4e-9
# The tail holds the pair of the last block read at the largest pad delay the correlation can find
# (4 UI), which a driver whose pads do not follow the bits can give.
ISOLATED_TAIL = 6
ISOLATED_MAX_STEP = 20e-12
# The line sources are B-sources with the PWL's waveform, which set no breakpoints, and reltol is
# twice the default. Against PWL sources, the default reltol and a 1 ns start, every setting's
# isolated level moved by at most 0.009 dB (tt, slow and fast at -40 C, 105 C and their own
# temperature) for 0.7x the CPU.
ISOLATED_OPTIONS = "reltol=2e-3"
ISOLATED_BREAKPOINTS = False
# The run starts at setting 0 on steady data, an operating point that converges at every corner.
# Each setting then holds BLOCK bits. The enables reach the pads more than a UI ahead of data sent
# with them (tt), so they change CHANGE UI into the block and the pairs that start SKIP UI into it
# are read, one of each polarity. In 20-bit blocks at tt (settings 7, 14 and 15) the pairs 1 UI
# after the change read within 1.6 mV of those up to 15 UI later.
# A pair read so soon after a change still depends on the bits around the change. Shorter blocks
# moved the low level of setting 15 at slow (105 C) by 0.07 dB (6 bits, which read the high pair
# first in every other block) and by 0.12 dB (7 bits), so the blocks keep 8 bits. The bits of the
# first block ahead of its change serve as the lead-in.
ISOLATED_LEAD = 0
# The settings are read in four transients side by side, each from setting 0. A setting's level
# depends on the setting ahead of it while vmid settles: in one run of settings 9 to 16, setting 13
# after 12 read 0.30 dB shallower (low polarity, slow at -40 C) than after setting 0.
ISOLATED_PARTS = 4
BLOCK = 8
CHANGE = 3
SKIP = 4
# the pads' delay behind the bits sent: correlation lags on a coarse grid, then finer around the best
LAG_GRID = 2e-12
LAG_FINE = 0.05e-12


class DeemphError(ValueError):
    pass


def setting_db(levels):
    """De-emphasis of one setting in dB for each polarity, from its four differential levels.

    Each is the non-transition level over the transition level of the same sign,
    so 0 dB means no attenuation and deeper settings give more negative values.
    """
    missing = [name for name in STATES if name not in levels]
    if missing:
        raise DeemphError(f"no level for {', '.join(missing)}")
    result = {}
    for sign, polarity in ((1, "high"), (-1, "low")):
        transition = sign * levels[f"transition_{polarity}"]
        steady = sign * levels[f"steady_{polarity}"]
        if not (math.isfinite(transition) and math.isfinite(steady)):
            raise DeemphError(f"{polarity} level is not a number")
        if transition <= 0 or steady <= 0:
            raise DeemphError(f"{polarity} levels {transition * sign:.4g} and {steady * sign:.4g} V "
                              "do not have the sign of the data")
        result[polarity] = 20 * math.log10(steady / transition)
    return result


def figures(per_setting):
    """The rows' figures from {setting: {"high": dB, "low": dB}} of every setting 0 to 16.

    error_db is the largest distance from nominal of either polarity, step_db the
    largest change between adjacent settings in either polarity. deepest_db and
    shallowest_db are attenuations (positive dB): the polarity of setting 16 with
    the least attenuation, and the polarity of setting 0 farthest from 0 dB.
    """
    settings = list(deemph.SETTINGS)
    missing = [k for k in settings if k not in per_setting]
    if missing:
        raise DeemphError(f"no de-emphasis for settings {missing}")
    error = max(abs(per_setting[k][p] - deemph.nominal_db(k)) for k in settings for p in POLARITIES)
    step = max(abs(per_setting[k + 1][p] - per_setting[k][p]) for k in settings[:-1] for p in POLARITIES)
    deepest = min(-per_setting[settings[-1]][p] for p in POLARITIES)
    shallowest = max((-per_setting[settings[0]][p] for p in POLARITIES), key=abs)
    return {"error_db": error, "step_db": step, "deepest_db": deepest, "shallowest_db": shallowest}


def steady_holds(setting, pu, pd, track):
    """Hold times of a setting's non-transition states, high polarity first.

    A row that shunts nothing leaves vmid on its divider, so both states take the shortest hold.
    """
    row = deemph.modes(setting, pu, pd, track=track)
    shunt = sum(deemph.WEIGHT[segment] for segment, mode in row.items() if mode == deemph.SHUNT)
    if shunt == 0:
        return drivestate.HOLD_TIME, drivestate.HOLD_TIME
    if shunt <= deemph.WEIGHT["s1"]:
        return VMID_HOLD, VMID_HOLD
    return VMID_HOLD, SECOND_HOLD


def settled_states(pu, pd, track):
    """The held states of the bench and their hold times, in the order they are held.

    Each setting's two non-transition states follow one another, so that only the setting change
    moves vmid far. Every segment drives on a transition bit at every setting, so the transition
    states are held at setting 0 only and serve every setting. In runs that held them at every
    setting, settings 1 to 16 matched setting 0 within 0.05 mV on each pad and 0.1% on vddtx
    (tt, slow and fast at -40 C, 105 C and their own temperature). The isolated bits still read
    a transition level at every setting.
    """
    states, holds = {}, {}
    for k in deemph.SETTINGS:
        four = drivestate.drive_states(k, pu, pd)
        for name, hold in zip(STEADY, steady_holds(k, pu, pd, track)):
            states[f"k{k}_{name}"] = replace(four[name], track=track)
            holds[f"k{k}_{name}"] = hold
        if k == 0:
            for name in TRANSITIONS:
                states[f"k0_{name}"] = replace(four[name], track=track)
    return states, holds


def setting_levels(levels, setting):
    """The four differential levels of a setting, its transition levels from setting 0."""
    found = {}
    for name in STATES:
        label = f"k0_{name}" if name in TRANSITIONS else f"k{setting}_{name}"
        if label not in levels:
            raise DeemphError(f"no settled level for {label}")
        found[name] = drivestate.differential(levels[label])
    return found


def shunt_ratio(drive, shunt, vdd):
    """s8's shunt-leg resistance over its drive-leg resistance, from held-pad levels.

    drive: txp pulled up against 200 ohm to vdd/2. shunt: s8 parked in shunt with
    txp held through 200 ohm at vdd and txn at vss, so the current runs from one
    pad's shunt leg through vmid into the other's.
    """
    drive_current = (drive["vp"] - vdd / 2) / S8_DRIVE_LOAD.ohms
    shunt_current = (vdd - shunt["vp"]) / S8_SHUNT_LOAD.ohms
    if drive_current <= 0 or shunt_current <= 0:
        raise DeemphError("s8 carries no current in its drive or shunt state")
    r_drive = (vdd - drive["vp"]) / drive_current
    # half the drop between the pads falls across each shunt leg
    r_shunt = (shunt["vp"] - shunt["vn"]) / 2 / shunt_current
    return r_shunt / r_drive, r_drive, r_shunt


def s8_levels(corner, folder, setup, pu, pd, track):
    """Held levels of s8's drive state and then its shunt state, from one run.

    The hold levels step from the drive load's to the shunt load's with the state.
    """
    states = {"drive": State(1, 1, 0, pu, pd, high=S8_DRIVE, track=track),
              "shunt": State(1, 1, 0, pu, pd, high=S8_SHUNT, track=track)}
    levels = drivestate.settle(corner, folder, states, S8_DRIVE_LOAD, setup, "s8", {"shunt": S8_SHUNT_HOLD},
                               loads={"shunt": S8_SHUNT_LOAD}, options=drivestate.HELD_OPTIONS)
    return levels["drive"], levels["shunt"]


# isolated non-transition bits

def isolated_stream(count):
    """The bits sent for count settings: ISOLATED_LEAD bits of lead-in, BLOCK bits a setting and a tail."""
    total = ISOLATED_LEAD + BLOCK * count + ISOLATED_TAIL
    return np.array([ISOLATED_PERIOD[index % len(ISOLATED_PERIOD)] for index in range(total)])


def block_start(index):
    return ISOLATED_LEAD + BLOCK * index


def edge_time(bit):
    """Time of the source edge that starts a bit of the stream."""
    return ISOLATED_START + bit * UI


def _integral(time, value):
    """Running integral of a piecewise-linear record, as a function of the end time."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    slope = np.diff(value) / np.diff(time)

    def at(points):
        points = np.clip(points, time[0], time[-1])
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
        step = points - time[index]
        return cumulative[index] + step * (value[index] + slope[index] * step / 2)
    return at


def _record(time, pad, stream):
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    stream = np.asarray(stream)
    if time.ndim != 1 or time.shape != pad.shape or time.size < 2:
        raise DeemphError("time and pad voltage must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pad))):
        raise DeemphError("pad record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise DeemphError("pad record's time does not rise")
    if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
        raise DeemphError("the stream is not a sequence of bits")
    transitions = [n for n in range(1, stream.size) if stream[n] != stream[n - 1]]
    if len(transitions) < 2:
        raise DeemphError("the stream has fewer than two transitions")
    return time, pad, stream, transitions


def pad_delay(time, pad, stream):
    """Lag from 0 to 4 UI at which the differential pad record best matches the NRZ of the bits sent.

    The correlation of the record with the ideal NRZ (bit n over edge_time(n) to
    edge_time(n + 1), the first and last bits held) is taken on a LAG_GRID grid
    of lags and refined to LAG_FINE around its largest value. Each NRZ step
    enters as the record's integral from it, so the record needs no resampling.
    """
    time, pad, stream, transitions = _record(time, pad, stream)
    integral = _integral(time, pad)
    steps = np.array([2.0 if stream[n] else -2.0 for n in transitions])
    edges = np.array([edge_time(n) for n in transitions])
    scale = float(np.sum(np.abs(np.diff(time) * (pad[1:] + pad[:-1]) / 2)))

    # up to a constant, which the lag does not move
    def correlation(lags):
        return -(steps * integral(edges + lags[:, None])).sum(axis=1)

    lags = np.arange(0.0, 4 * UI + LAG_GRID / 2, LAG_GRID)
    values = correlation(lags)
    if not np.all(np.isfinite(values)):
        raise DeemphError("the correlation of the pads with the bits sent is not finite")
    if not values.max() - values.min() > 1e-9 * scale:
        raise DeemphError("the pads' correlation with the bits sent has no peak")
    best = lags[int(np.argmax(values))]
    fine = np.arange(max(best - LAG_GRID, 0.0), min(best + LAG_GRID, 4 * UI) + LAG_FINE / 2, LAG_FINE)
    return float(fine[int(np.argmax(correlation(fine)))])


def isolated_pairs(time, pad, stream):
    """Mid-UI pad levels of every transition bit and the bit after it, timed from the bits sent.

    The pads' delay comes from pad_delay, and each transition bit is read at
    edge_time(bit) + delay + UI / 2, the bit after it one UI later. The pads need
    not follow the data, so a faulty driver still gives its levels. Returns
    {bit index: (sign, transition level, next bit's level)}, the levels signed by
    the data, for every transition bit whose pair ends inside the record.
    """
    time, pad, stream, transitions = _record(time, pad, stream)
    delay = pad_delay(time, pad, stream)
    pairs = {}
    for bit in transitions:
        at = edge_time(bit) + delay + UI / 2
        if at + 1.5 * UI > time[-1] or bit + 1 >= stream.size:
            continue
        sign = 1 if stream[bit] else -1
        levels = wave.sample(time, pad, [at, at + UI])
        pairs[bit] = (sign, sign * float(levels[0]), sign * float(levels[1]))
    return pairs


def isolated_levels(pairs, stream, settings):
    """Mean transition and isolated non-transition levels of each setting's block, both polarities.

    pairs as isolated_pairs gives them. Only pairs of a transition bit, an isolated
    non-transition bit and a transition after it, from SKIP into a block to its end, are
    read. Returns {setting: {"high": (transition, isolated), "low": (...)}} in volts,
    signed by the data, so a level against the data is negative. A block without a pair
    of each polarity fails.
    """
    stream = np.asarray(stream)
    result = {}
    for index, setting in enumerate(settings):
        start = block_start(index)
        chosen = {"high": [], "low": []}
        for bit in range(start + SKIP, start + BLOCK - 1):
            if bit not in pairs:
                continue
            if not (stream[bit] != stream[bit - 1] and stream[bit + 1] == stream[bit]
                    and stream[bit + 2] != stream[bit + 1]):
                continue
            sign, transition, isolated = pairs[bit]
            chosen["high" if sign > 0 else "low"].append((transition, isolated))
        levels = {}
        for polarity, found in chosen.items():
            if not found:
                raise DeemphError(f"setting {setting}: no isolated {polarity} bit in its block")
            levels[polarity] = tuple(float(v) for v in np.mean(found, axis=0))
        result[setting] = levels
    return result


def isolated_db(levels):
    """{setting: {"high": dB, "low": dB}} of isolated levels, each polarity on its own transition level."""
    result = {}
    for setting, polarities in levels.items():
        result[setting] = {}
        for polarity in POLARITIES:
            if polarity not in polarities:
                raise DeemphError(f"setting {setting}: no {polarity} isolated level")
            transition, isolated = polarities[polarity]
            if not (transition > 0 and isolated > 0):
                raise DeemphError(f"setting {setting}: {polarity} levels {transition!r}, {isolated!r} V")
            result[setting][polarity] = 20 * math.log10(isolated / transition)
    return result


def isolated_figures(per_setting):
    """The largest distance of an isolated bit's de-emphasis from nominal, its setting and its dB.

    Ties go to the lower setting, then to the high polarity.
    """
    if not per_setting:
        raise DeemphError("no isolated bits measured")
    worst = None
    for setting in sorted(per_setting):
        for polarity in POLARITIES:
            value = per_setting[setting][polarity]
            error = abs(value - deemph.nominal_db(setting))
            if worst is None or error > worst[0]:
                worst = (error, setting, value)
    return {"isolated_error_db": worst[0], "isolated_setting": worst[1], "isolated_db": worst[2]}


def isolated_run(corner, folder, setup, pu, pd, track=None, settings=ISOLATED_SETTINGS, load=drivestate.DIFF,
                 name="isolated"):
    """One transient of 0011 data through the settings in turn, and each setting's isolated levels.

    Every segment line comes from the PWL waveform of the bits sent through the bench's line
    drivers, and the enables step at each block. Returns (levels, CPU seconds) with levels as
    isolated_levels gives them.
    """
    folder = Path(folder)
    settings = list(settings)
    if not settings:
        raise DeemphError("no settings for the isolated bits")
    stream = isolated_stream(len(settings))
    states = [State(int(stream[0]), int(stream[0]), setting, pu, pd, track=track) for setting in [0] + settings]
    changes = [0.0] + [edge_time(block_start(index) + CHANGE) for index in range(len(settings))]
    sources = drivestate.stepped_sources(setup, states, changes)
    sources.update(segment_lines.bit_sources([int(bit) for bit in stream], setup.vdd, UI, drivestate.DATA_EDGE,
                                             start=ISOLATED_START, breakpoints=ISOLATED_BREAKPOINTS))
    lines = drivestate.circuit(setup, states[0], load, sources=sources)
    stop = edge_time(stream.size)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 5p {stop:.6g} 0 {ISOLATED_MAX_STEP:.6g}",
               f"wrdata {output.name} v(txp) v(txn)"]
    text = drivestate.deck(f"tx_driver isolated non-transition bits, {corner}, {len(settings)} settings",
                           lines, control, options=ISOLATED_OPTIONS)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = wave.load(output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise DeemphError(f"run ended at {data['time'][-1]:.4g} s before {stop:.4g} s")
    pad = data["v(txp)"] - data["v(txn)"]
    pairs = isolated_pairs(data["time"], pad, stream)
    levels = isolated_levels(pairs, stream, settings)

    # the first pad crossing goes to the log beside the correlation's delay, as a check on it
    delay = pad_delay(data["time"], pad, stream)
    first = wave.crossings(data["time"], pad, 0.0)
    lead = next(n for n in range(1, stream.size) if stream[n] != stream[n - 1])
    crossing = f"{(first[0] - edge_time(lead)) * 1e12:.1f} ps" if first.size else "none"
    print(f"deemph {folder.name}: pads {delay * 1e12:.1f} ps behind the bits sent, first crossing {crossing}",
          file=sys.stderr)
    return levels, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def isolated_parts(settings, count=ISOLATED_PARTS):
    """The settings in count runs of consecutive settings, the first runs one longer where they don't divide."""
    settings = list(settings)
    if count < 1:
        raise DeemphError(f"{count} isolated runs, fewer than 1")
    if not settings:
        return []
    count = min(count, len(settings))
    size, more = divmod(len(settings), count)
    parts, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < more else 0)
        parts.append(settings[start:end])
        start = end
    return parts


def isolated_tasks(corner, folder, setup, pu, pd, track=None, settings=ISOLATED_SETTINGS, load=drivestate.DIFF):
    """The isolated-bit runs of the settings as parallel tasks, one run folder each."""
    parts = isolated_parts(settings)
    if not parts:
        raise DeemphError("no settings for the isolated bits")
    return {f"isolated {part[0]}-{part[-1]}": (isolated_run, (corner, Path(folder) / f"isolated_{part[0]}_{part[-1]}",
                                                              setup, pu, pd, track, part), {"load": load})
            for part in parts}


def isolated_of(runs, tasks):
    """Every setting's isolated levels and the CPU seconds of the runs, from parallel.run's results."""
    levels, cpu = {}, 0.0
    for label in tasks:
        (part, spent), _ = runs[label]
        levels.update(part)
        cpu += spent
    return levels, cpu


# the bench

def run(corner, folder, files=None, cells=None, codes=None):
    """The bench at a corner on zqcal's codes and track, or on the codes given (pu, pd, track)."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup = drivestate.setup(corner, folder, files, cells)
    found = codes or calibration.codes(corner, folder)
    pu, pd = int(found["pu"]), int(found["pd"])
    track = found.get("track") or deemph.track(pu, pd)
    if track not in deemph.TRACKS:
        raise DeemphError(f"no track {track!r}")

    # every run at once, each in a folder of its own
    states, holds = settled_states(pu, pd, track)
    isolated = isolated_tasks(corner, folder, setup, pu, pd, track)
    tasks = {
        "settled": (drivestate.settle, (corner, folder, states, drivestate.DIFF, setup, "settings", holds),
                    {"options": drivestate.HELD_OPTIONS, "pin_edge": SETTLED_PIN_EDGE}),
        **isolated,
        "s8": (s8_levels, (corner, folder / "s8", setup, pu, pd, track), {}),
        "impedance": (drivestate.pad_impedance, (corner, folder / "impedance", pu, pd),
                      {"setup_": setup, "options": drivestate.HELD_OPTIONS}),
    }
    runs = parallel.run(tasks)

    levels = runs["settled"][0]
    per_setting = {k: setting_db(setting_levels(levels, k)) for k in deemph.SETTINGS}
    result = figures(per_setting)
    settled_error = result["error_db"]

    isolated, cpu = isolated_of(runs, isolated)
    print(f"deemph: isolated bits of {len(isolated)} settings in {cpu:.1f} CPU s", file=sys.stderr)
    per_isolated = isolated_db(isolated)
    worst = isolated_figures(per_isolated)
    result["error_db"] = max(settled_error, worst["isolated_error_db"])

    drive, shunt = runs["s8"][0]
    ratio, r_drive, r_shunt = shunt_ratio(drive, shunt, setup.vddtx)
    impedance = runs["impedance"][0]

    result.update({
        "settled_error_db": settled_error,
        "isolated_error_db": worst["isolated_error_db"],
        "isolated_db": worst["isolated_db"],
        "isolated_setting": worst["isolated_setting"],
        "setting16_high_db": per_setting[16]["high"],
        "setting16_low_db": per_setting[16]["low"],
        "swing_transition_mv": (levels["k0_transition_high"]["vp"] - levels["k0_transition_high"]["vn"]) * 1e3,
        "s8_shunt_to_drive": ratio,
        "s8_drive_ohm": r_drive,
        "s8_shunt_ohm": r_shunt,
        "pu_code": pu,
        "pd_code": pd,
        "track": deemph.TRACKS.index(track),
        "pu_ohm": (impedance["txp_pu"] + impedance["txn_pu"]) / 2,
        "pd_ohm": (impedance["txp_pd"] + impedance["txn_pd"]) / 2,
    })
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result, per_setting, per_isolated


def main(argv=None):
    corner, folder = drivestate.bench_arguments("deemph", __doc__, argv)
    try:
        result, per_setting, per_isolated = run(corner, folder)
    except drivestate.BENCH_ERRORS as error:
        print(f"deemph: {error}", file=sys.stderr)
        return 1
    for k, values in per_setting.items():
        line = (f"setting {k:2d}: nominal {deemph.nominal_db(k):6.2f} dB, settled high {values['high']:6.2f} dB, "
                f"low {values['low']:6.2f} dB")
        if k in per_isolated:
            line += f", isolated high {per_isolated[k]['high']:6.2f} dB, low {per_isolated[k]['low']:6.2f} dB"
        print(line, file=sys.stderr)
    drivestate.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
