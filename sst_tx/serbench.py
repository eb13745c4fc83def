"""Testbenches of the clocks and the serializer, and the stream measurements made on them."""

import resource
from pathlib import Path

import numpy as np

from sst_tx import lines as segment_lines, spice, wave

CELLS = ["tx_clkbuf", "tx_div2", "tx_mux2", "tx_linedec"]
SER8 = spice.ROOT / "spice" / "tx_ser8.spice"

PERIOD = 800e-12
UI = PERIOD / 2
WORD = 8 * UI
CLOCK_EDGE = 50e-12

# Stated equivalents of what tx_top hangs on the clock nets
CLOCK_LOADS = """* route from tx_clkbuf to the last stage, as in tx_top
cw_ck ck vss 20f
cw_ckb ckb vss 20f

* RTL clock trees: a kit buffer at each root plus route
xtree_ser clk_tree clk_ser vdd_reg vss sg13g2_buf_4
cw_clk_ser clk_ser vss 30f
cw_clk_tree clk_tree vss 40f
xtree_word clk_word_tree clk_word vdd_reg vss sg13g2_buf_4
cw_clk_word clk_word vss 30f
"""

# Each line carries 5 fF of route in tx_top, 10 fF along the segment cells in tx_driver and
# one input inverter (P 1.0u, N 0.8u) in each of the six segment cells. The inverter takes
# 3.7 fF at tt (3.5 at slow, 3.8 at fast) from its charge on a 30 ps input edge. trans_b also
# drives the line inverter of tx_balance's steady set, of the same size.
LINE_LOADS = """* tx_driver's lines, stated equivalents
cl_data data vss 37f
cl_data_b data_b vss 37f
cl_rise rise vss 37f
cl_rise_b rise_b vss 37f
cl_fall fall vss 37f
cl_fall_b fall_b vss 37f
cl_trans trans vss 37f
cl_trans_b trans_b vss 41f
"""

# class line, route only as in tx_top
CLASS_LOADS = """cl_trans_steady trans_steady vss 15f
"""

PROBES = ["ckin_p", "ck", "ckb", "ck2", "ck2b", "clk_ser", "ck4b", "clk_word", "rst_n", "por_n",
          *segment_lines.LINES, *segment_lines.CLASS_LINES]

# tx_ser8's muxes with their clock, output UI in bench UIs and stage
MUXES = {
    **{name: ("clk_ser", 4, "8:4") for name in ("p", "q", "r", "s")},
    "even": ("ck2", 2, "4:2"), "odd": ("ck2", 2, "4:2"),
    "prev_odd": ("ck2", 2, "previous slot"), "prev_even": ("ck2", 2, "previous slot"),
    **{f"ret_{name}": ("ck", 1, "stream retime") for name in ("even", "odd", "prev_odd", "prev_even")},
    **{name: ("ck", 1, "line") for name in segment_lines.LINES + segment_lines.CLASS_LINES},
}

# b_retimed outputs that feed another mux; the others end on an nc_ net
HELD = {"even": "q_held", "odd": "s_held"}


def retimed_nets(mux):
    """The nets of a mux's retimed inputs, a held over clock high and b over clock low."""
    if mux not in MUXES:
        raise MeasurementError(f"no mux {mux!r} in tx_ser8")
    return f"xser.xmux_{mux}.a_held", f"xser.{HELD.get(mux, 'nc_' + mux)}"


class MeasurementError(ValueError):
    pass


class LateInput(MeasurementError):
    """A retimed input that moved while its mux selected it."""


def por_source(vdd, edges, rise=100e-12):
    """PWL for por_n, low at t=0 and toggled at each of edges (50% times)."""
    points = [(0.0, 0.0)]
    level = 0
    for edge in edges:
        points.append((edge - rise / 2, level * vdd))
        level = 1 - level
        points.append((edge + rise / 2, level * vdd))
    return "vpor por_src 0 pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def first_clock_rise_after(t):
    """50% time of the first bench clock (ckin_p) rising edge after t."""
    first = 100e-12 + CLOCK_EDGE / 2
    count = np.ceil((t - first) / PERIOD)
    return first + max(count, 0) * PERIOD


def register_sources(vdd, words, release):
    """Kit flip-flops standing in for the RTL output register, with D lines from PWL.

    Word 0 waits on D from t=0 and is launched by the first clk_ser edge after reset.
    Later words change D half a clk_ser period away from its rising edges, which
    come 2 periods plus 0.2 to 0.6 ns after the first bench clock edge past release.
    """
    launch = first_clock_rise_after(release) + 2 * PERIOD + 0.4e-9
    lines = []
    for bit in range(8):
        level = (words[0] >> bit) & 1
        points = [f"0 {level * vdd:.4g}"]
        for index, word in enumerate(words[1:], start=1):
            change = launch + (index - 1) * WORD + WORD / 2
            new = (word >> bit) & 1
            if new != level:
                points.append(f"{change:.5e} {level * vdd:.4g}")
                points.append(f"{change + 50e-12:.5e} {new * vdd:.4g}")
                level = new
        lines.append(f"vd{bit} d{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rd{bit} d{bit}_src d{bit} 1k")
        lines.append(f"xreg{bit} ser{bit} ser{bit}_n clk_tree d{bit} por_n vdd_reg vss sg13g2_dfrbp_1")
        lines.append(f"cw_ser{bit} ser{bit} vss 5f")
    return "\n".join(lines)


def static_sources(vdd):
    """ser tied through 1 kOhm to alternating levels, for runs that only need the load."""
    lines = []
    for bit in range(8):
        lines.append(f"rd{bit} ser{bit} {'vdd_reg' if bit % 2 else 'vss'} 1k")
    return "\n".join(lines)


def deck(corner, folder, por_edges, stop, words=None, step=10e-12, load=LINE_LOADS, probes=(), cells=()):
    """Clock buffer, divider chain and tx_ser8 on the bench clock, as wired in tx_top.

    load is the deck text that loads the eight lines, the stated equivalents
    of tx_driver unless given, and cells are the leaf cells it needs beyond
    CELLS. probes are more vectors to write.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corners()[corner]["vdd"]
    header = spice.header_file(corner, folder)
    cells = spice.netlist_file(CELLS + [cell for cell in cells if cell not in CELLS], folder)
    data = register_sources(vdd, words, por_edges[-1]) if words else static_sources(vdd)
    vectors = [f"v({name})" for name in PROBES]
    if words:
        vectors += [f"v(ser{bit})" for bit in range(8)]
        vectors += [f"v({net})" for mux in MUXES for net in retimed_nets(mux)]
    vectors += list(probes)
    lines = " ".join(segment_lines.LINES + segment_lines.CLASS_LINES)
    return f"""* tx_clkbuf, tx_div2 chain and tx_ser8 at {corner}
.include {header}
.include {cells}
.include {SER8}
.include {spice.STDCELLS}

* supplies, split to measure clocks, serializer and line stages apart
vdd_clk vdd_clk 0 {vdd}
vdd_ser vdd_ser 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_reg vdd_reg 0 {vdd}
vss vss 0 0

* bench clock, CMOS levels through 50 ohm with 50 ps edges
vckp ckp_src 0 pulse(0 {vdd} 100p 50p 50p 350p 800p)
vckn ckn_src 0 pulse({vdd} 0 100p 50p 50p 350p 800p)
rckp ckp_src ckin_p 50
rckn ckn_src ckin_n 50

* chip reset through 1 kOhm
{por_source(vdd, por_edges)}
rpor por_src por_n 1k

* clocks as in tx_top
xclkbuf ckin_p ckin_n por_n ck ckb rst_n vdd_clk vss tx_clkbuf
xdiv1 ck ckb rst_n ck2 ck2b vdd_clk vss tx_div2
xdiv2 ck2 ck2b rst_n clk_ser ck4b vdd_clk vss tx_div2
xdiv3 clk_ser ck4b rst_n clk_word clk_wordb vdd_clk vss tx_div2

xser ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck ckb ck2 ck2b clk_ser ck4b {lines} vdd_ser vdd_line vss
+ tx_ser8

{CLOCK_LOADS}
{load}
{CLASS_LOADS}
* data
{data}

* KLU: 329 CPU s against 362 with the default solver for the PRBS7 run at tt
.option klu
.tran {step:.3g} {stop:.5e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/wave.txt {" ".join(vectors)} i(vdd_clk) i(vdd_ser) i(vdd_line)
.endc
.end
"""


def simulate(corner, folder, por_edges, stop, words=None, **options):
    """Run the bench and return its waveforms, the supply level under 'vdd' and the CPU seconds under 'cpu_s'."""
    text = deck(corner, folder, por_edges, stop, words, **options)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "bench")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = wave.load(Path(folder) / "wave.txt")
    waves["vdd"] = spice.corners()[corner]["vdd"]
    waves["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return waves


# Measurements

def first_after(times, t):
    """First of the sorted times strictly after t."""
    times = np.asarray(times, dtype=float)
    later = times[times > t]
    if later.size == 0:
        raise MeasurementError(f"no edge after {t:.4e} s")
    return later[0]


def ui_boundaries(clock_rise, clock_fall, stream_edges, ui=UI):
    """UI starts of a half-rate stream: every clock edge plus the stream's own delay.

    The delay is the median of each stream transition's lag behind the last clock
    edge before it. It must be under one UI, otherwise the grid is ambiguous.
    """
    clock = np.sort(np.concatenate([clock_rise, clock_fall]))
    if clock.size < 2 or np.size(stream_edges) == 0:
        raise MeasurementError("too few clock or stream edges")
    spacing = np.diff(clock)
    if np.any(np.abs(spacing - ui) > 0.2 * ui):
        raise MeasurementError("clock edges are not evenly spaced at one UI")
    index = np.searchsorted(clock, stream_edges) - 1
    keep = index >= 0
    lag = np.asarray(stream_edges)[keep] - clock[index[keep]]
    if lag.size == 0:
        raise MeasurementError("no stream edge after the first clock edge")
    delay = float(np.median(lag))
    if not 0 <= delay < ui:
        raise MeasurementError(f"stream delay {delay:.3e} s is outside one UI")
    return clock + delay, delay


def ui_levels(time, value, starts, vdd, fractions=(0.25, 0.5, 0.75), margin=0.2, ui=UI):
    """Logic level of each UI sampled at the given fractions of it.

    Returns (levels, samples): levels[n, k] is 1 or 0 for UI n at fractions[k].
    A sample within margin*vdd of mid-rail is no level at all and raises.
    """
    starts = np.asarray(starts, dtype=float)
    at = starts[:, None] + np.asarray(fractions)[None, :] * ui
    samples = wave.sample(time, value, at.ravel()).reshape(at.shape)
    high = samples > (0.5 + margin) * vdd
    low = samples < (0.5 - margin) * vdd
    undecided = ~(high | low)
    if np.any(undecided):
        first = np.argwhere(undecided)[0]
        raise MeasurementError(
            f"UI at {starts[first[0]]:.4e} s reads {samples[tuple(first)]:.3f} V at "
            f"{fractions[first[1]]:.2f} UI, inside the {margin:.0%} band around mid-rail")
    return high.astype(int), samples


def word_bits(words):
    """Bits of 8-bit words in the order they must leave, bit 0 first."""
    return [(word >> bit) & 1 for word in words for bit in range(8)]


def find_sequence(stream, pattern):
    """Index of the single place where pattern occurs in stream; none or several raise."""
    stream = list(stream)
    pattern = list(pattern)
    if not pattern:
        raise MeasurementError("empty pattern")
    hits = [start for start in range(len(stream) - len(pattern) + 1)
            if stream[start:start + len(pattern)] == pattern]
    if len(hits) != 1:
        raise MeasurementError(f"pattern found {len(hits)} times in the stream")
    return hits[0]


def mean_power(time, current, vdd, start, stop):
    """Average power drawn through a source between start and stop (ngspice sign)."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("power window outside the record")
    keep = (time >= start) & (time <= stop)
    energy = np.trapezoid(-np.asarray(current)[keep], time[keep]) * vdd
    return energy / (time[keep][-1] - time[keep][0])


def level_margin(samples, vdd):
    """Smallest distance of any sample from mid-rail, as a fraction of vdd."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise MeasurementError("no samples")
    return float(np.min(np.abs(samples - vdd / 2)) / vdd)


def late_mismatches(main, post):
    """UIs n >= 1 where post does not repeat main's UI n-1 at every sampled fraction.

    main and post are level arrays from ui_levels on the same grid. A UI of main
    that reads differently at its fractions counts as a mismatch too.
    """
    main = np.asarray(main)
    post = np.asarray(post)
    if main.shape != post.shape or main.ndim != 2 or main.shape[0] < 2:
        raise MeasurementError("main and post must be equal level arrays of two or more UIs")
    uniform = np.all(main == main[:, :1], axis=1)
    bad = ~uniform[:-1] | np.any(post[1:] != main[:-1], axis=1)
    return np.nonzero(bad)[0] + 1


def settle_leads(changes, opening, selecting):
    """Time from each change of a retimed input to the clock edge that selects it.

    A change must follow an opening edge of its latch with no selecting edge in
    between, otherwise the input moved while it was selected and this raises.
    """
    opening = np.sort(np.asarray(opening, dtype=float))
    selecting = np.sort(np.asarray(selecting, dtype=float))
    leads = []
    for change in np.asarray(changes, dtype=float):
        opened = opening[opening <= change]
        selected = selecting[selecting <= change]
        if opened.size == 0:
            raise MeasurementError(f"change at {change:.4e} s before any opening edge")
        if selected.size and selected[-1] > opened[-1]:
            raise LateInput(f"change at {change:.4e} s while the input is selected, "
                            f"{(change - selected[-1]) * 1e12:.1f} ps after the select edge")
        leads.append(first_after(selecting, change) - change)
    if not leads:
        raise MeasurementError("no changes")
    return np.array(leads)


def duty_cycle(rise, fall):
    """Mean high time over period of a clock, from its sorted rising and falling crossings."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size < 2:
        raise MeasurementError("fewer than two rising edges")
    period = np.diff(rise)
    high = []
    for start, length in zip(rise[:-1], period):
        following = fall[(fall > start) & (fall < start + length)]
        if following.size != 1:
            raise MeasurementError(f"clock period at {start:.4e} s has {following.size} falling edges")
        high.append((following[0] - start) / length)
    return float(np.mean(high))


def restart_phases(ck_rise, release, signal_rises, period=PERIOD):
    """Phases, in ck periods, of each signal's first rising edge after a reset release.

    The reference is the first rising ck edge after release, the one the
    synchroniser's first flop acts on. Returns (reference, {name: phase}).
    """
    reference = first_after(ck_rise, release)
    phases = {name: (first_after(rises, reference) - reference) / period
              for name, rises in signal_rises.items()}
    return reference, phases


def line_mismatches(found, expected):
    """UIs where a line's levels differ from the levels it must carry.

    found maps a line to a level array from ui_levels, expected maps it to one
    level a UI on the same grid. Every sampled fraction must match. Returns
    {line: [UI index, ...]} for every line, empty where the line is right.
    """
    if not expected:
        raise MeasurementError("no lines to compare")
    if set(found) != set(expected):
        raise MeasurementError(f"lines {sorted(found)} read against {sorted(expected)} expected")
    out = {}
    for name, want in expected.items():
        levels = np.asarray(found[name])
        want = np.asarray(want)
        if levels.ndim != 2 or want.ndim != 1 or levels.shape[0] != want.size or want.size == 0:
            raise MeasurementError(f"{name}: {levels.shape} levels against {want.shape} expected")
        if not (np.isin(levels, (0, 1)).all() and np.isin(want, (0, 1)).all()):
            raise MeasurementError(f"{name}: levels other than 0 and 1")
        out[name] = np.nonzero(np.any(levels != want[:, None], axis=1))[0].tolist()
    return out


def line_skew(crossings, starts, names=segment_lines.LINES, ui=UI, minimum=2, window=0.25):
    """Spread of the lines' mid-rail crossings at each UI boundary.

    crossings maps each of names to its (rising, falling) crossing times. Each
    crossing belongs to the nearest of starts and must lie within window UI of
    it, and a line crosses at most once a boundary. Every line must rise and
    fall at least minimum times. Returns the worst spread between the earliest
    and latest line at one boundary, among rising crossings, among falling ones
    and among all, with the boundary and the two lines of each. Rising or
    falling is None where no two lines cross that way at one boundary.
    """
    starts = np.sort(np.asarray(starts, dtype=float))
    if starts.size < 2 or not np.all(np.isfinite(starts)):
        raise MeasurementError("too few UI boundaries")
    if set(crossings) != set(names):
        raise MeasurementError(f"crossings of {sorted(crossings)}, not of {sorted(names)}")
    at = {}
    for name, pair in crossings.items():
        if len(pair) != 2:
            raise MeasurementError(f"{name}: need rising and falling crossings")
        for direction, times in zip(("rising", "falling"), pair):
            times = np.asarray(times, dtype=float)
            if times.ndim != 1 or not np.all(np.isfinite(times)):
                raise MeasurementError(f"{name}: bad {direction} crossings")
            if times.size < minimum:
                raise MeasurementError(f"{name}: {times.size} {direction} crossings, under {minimum}")
            index = np.clip(np.searchsorted(starts, times), 1, starts.size - 1)
            index = np.where(times - starts[index - 1] < starts[index] - times, index - 1, index)
            offset = times - starts[index]
            if np.any(np.abs(offset) > window * ui):
                worst = np.argmax(np.abs(offset))
                raise MeasurementError(f"{name}: {direction} crossing at {times[worst]:.4e} s is "
                                       f"{offset[worst] / ui:+.2f} UI off the grid")
            for boundary, time in zip(index.tolist(), times.tolist()):
                row = at.setdefault(boundary, {})
                if name in row:
                    raise MeasurementError(f"{name} crosses twice at the boundary {starts[boundary]:.4e} s")
                row[name] = (time, direction)
    result = {}
    for kind in ("rising", "falling", "all"):
        best = None
        for boundary, row in sorted(at.items()):
            times = {name: time for name, (time, direction) in row.items() if kind in ("all", direction)}
            if len(times) < 2:
                continue
            early, late = min(times, key=times.get), max(times, key=times.get)
            spread = times[late] - times[early]
            if best is None or spread > best["spread"]:
                best = {"spread": spread, "boundary": float(starts[boundary]), "early": early, "late": late}
        result[kind] = best
    if result["all"] is None:
        raise MeasurementError("no boundary where two lines cross")
    result["boundaries"] = sum(len(row) >= 2 for row in at.values())
    return result
