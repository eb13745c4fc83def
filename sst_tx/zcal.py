"""Measurements of the ZQ calibration: comparator thresholds, leg resistance, worst pad."""

import math

import numpy as np

from sst_tx import wave

CODES = range(64)
TARGET_OHM = 50.0


class MeasureError(ValueError):
    pass


def _finite(values, what):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{what} holds {value!r}, not a finite number")


def threshold(differences, decisions):
    """Input difference where the decisions step from 0 to 1.

    differences are the comparator's input difference at each decision and
    decisions its 0 or 1 outputs, in any order. The step that misclassifies the
    fewest decisions is taken, and the threshold is halfway between the two
    differences around it. Decisions that are all 0 or all 1, or a step that
    misses more than a tenth of them, raise MeasureError.
    """
    if len(differences) != len(decisions):
        raise MeasureError(f"{len(differences)} differences against {len(decisions)} decisions")
    if len(differences) < 4:
        raise MeasureError(f"{len(differences)} decisions, fewer than 4")
    _finite(differences, "differences")
    for decision in decisions:
        if decision not in (0, 1) or isinstance(decision, bool):
            raise MeasureError(f"decision {decision!r} is not 0 or 1")
    pairs = sorted(zip(differences, decisions))
    if all(d == 0 for _, d in pairs) or all(d == 1 for _, d in pairs):
        raise MeasureError(f"every decision is {pairs[0][1]} from {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")

    # misclassified decisions for a step before index k
    ones_below = 0
    zeros_above = sum(1 for _, d in pairs if d == 0)
    best = None
    for k in range(len(pairs) + 1):
        if k > 0:
            if pairs[k - 1][1] == 1:
                ones_below += 1
            else:
                zeros_above -= 1
        if 0 < k < len(pairs) and pairs[k - 1][0] == pairs[k][0]:
            continue
        misses = ones_below + zeros_above
        if best is None or misses < best[0]:
            best = (misses, k)
    misses, k = best
    if k == 0 or k == len(pairs):
        raise MeasureError("the decisions step outside the range of differences")
    if misses > len(pairs) / 10:
        raise MeasureError(f"{misses} of {len(pairs)} decisions disagree with a single step")
    return (pairs[k - 1][0] + pairs[k][0]) / 2


def offsets(straight, swapped):
    """Comparator offset and the residual after swap averaging, from the two thresholds.

    straight is the threshold of (pin - tap) with comp_swap low. swapped is the
    threshold of the same difference with comp_swap high, taken on the inverted
    decisions so that a 1 means the pin is above its tap in both. The offset is
    half their difference, and what the averaging of both polarities leaves is
    their mean.
    """
    _finite([straight, swapped], "thresholds")
    return (straight - swapped) / 2, (straight + swapped) / 2


def leg_ohm(pin, vdd, r_ref, step):
    """Resistance of the replica leg from its pin voltage against the reference resistor.

    step "pu": the pull-up leg from vddtx into r_ref to vss. step "pd": the
    pull-down leg to vss against r_ref from vdd.
    """
    _finite([pin, vdd, r_ref], "leg inputs")
    if not 0 < pin < vdd:
        raise MeasureError(f"pin at {pin} V is not between the rails of {vdd} V")
    if step == "pu":
        return r_ref * (vdd - pin) / pin
    if step == "pd":
        return r_ref * pin / (vdd - pin)
    raise MeasureError(f"unknown step {step!r}")


def lsb_pct(pins, code, vdd, r_ref, step):
    """Change of leg resistance from code to code + 1, in percent of the leg at code."""
    if code not in CODES or code + 1 not in CODES:
        raise MeasureError(f"code {code!r} has no next code")
    here = leg_ohm(pins[code], vdd, r_ref, step)
    above = leg_ohm(pins[code + 1], vdd, r_ref, step)
    if not above < here:
        raise MeasureError(f"leg does not get stronger from code {code} to {code + 1}")
    return 100 * (here - above) / here


def spare(code):
    """Codes left below and above a code."""
    if isinstance(code, bool) or code not in CODES:
        raise MeasureError(f"code {code!r} is not 0 to 63")
    return code - CODES[0], CODES[-1] - code


def worst(impedances, side, target=TARGET_OHM):
    """The pad whose pull-up (side "pu") or pull-down ("pd") is farthest from target.

    impedances maps "txp_pu", "txn_pu", "txp_pd", "txn_pd" to ohm. Returns the
    pad name and its impedance; a tie goes to txp.
    """
    if side not in ("pu", "pd"):
        raise MeasureError(f"unknown side {side!r}")
    names = [f"txp_{side}", f"txn_{side}"]
    missing = [name for name in names if name not in impedances]
    if missing:
        raise MeasureError(f"no impedance for {missing}")
    values = [impedances[name] for name in names]
    _finite(values, "impedances")
    for value in values:
        if value <= 0:
            raise MeasureError(f"impedance {value} ohm is not positive")
    name = max(names, key=lambda n: (abs(impedances[n] - target), n == names[0]))
    return name.split("_")[0], impedances[name]


def decision_times(time, clock, output, vdd):
    """Delays in seconds from each rise of the comparator clock to the output's settling.

    A delay runs from the clock's rising crossing of vdd/2 to the output's last
    crossing of vdd/2 before the clock falls, so a latch that glitches through
    vdd/2 near balance and recovers counts until it recovers. A decision that
    never takes the output through vdd/2 gives no delay. An output that moves
    while the clock is low, or a run in which no decision moves it, raises
    MeasureError.
    """
    if not len(time) == len(clock) == len(output):
        raise MeasureError(f"{len(time)} times against {len(clock)} clock and {len(output)} output samples")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    _finite([vdd], "vdd")
    time, clock, output = (np.asarray(values, dtype=float) for values in (time, clock, output))
    if not all(np.all(np.isfinite(values)) for values in (time, clock, output)):
        raise MeasureError("the waveforms hold a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    level = vdd / 2
    rises = list(wave.crossings(time, clock, level, +1))
    falls = list(wave.crossings(time, clock, level, -1))
    if not rises:
        raise MeasureError("the clock never rises")
    changes = sorted(wave.crossings(time, output, level))

    delays = {}
    for change in changes:
        rise = max((edge for edge in rises if edge <= change), default=None)
        fall = max((edge for edge in falls if edge <= change), default=None)
        if rise is None or (fall is not None and fall > rise):
            raise MeasureError(f"the output changed at {change * 1e9:.3f} ns while the clock was low")
        delays[rise] = change - rise
    if not delays:
        raise MeasureError("no decision changed the output")
    return list(delays.values())
