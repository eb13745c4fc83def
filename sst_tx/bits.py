"""Bit recovery from a differential waveform and comparison with the bits sent."""

from dataclasses import dataclass, field

import numpy as np

MIN_BITS = 127


class BitError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BitError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BitError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BitError("time is not strictly increasing")
    return time, value


def _bit_array(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise BitError(f"{name} must be a non-empty 1-D sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise BitError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def crossing_phase(time, value, ui, origin, start, stop, minimum=8):
    """Mean phase of the zero crossings in [start, stop], in UI from origin.

    The phases are averaged on the unit circle, so crossings that straddle a
    UI boundary do not pull the mean to the middle of the UI.
    """
    time, value = _waveform(time, value)
    keep = (time >= start) & (time <= stop)
    t = time[keep]
    v = value[keep]
    if t.size < 2:
        raise BitError("no waveform between start and stop")
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < minimum:
        raise BitError(f"{index.size} crossings between start and stop, fewer than {minimum}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    at = t0 + (t1 - t0) * (-v0) / (v1 - v0)
    angle = 2 * np.pi * ((at - origin) / ui)
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return float((mean / (2 * np.pi)) % 1.0)


def sample_bits(time, value, instants):
    """Decide one bit per instant by the sign of the interpolated value."""
    time, value = _waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise BitError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BitError("sampling instant outside the record")
    return (np.interp(instants, time, value) > 0).astype(np.uint8)


@dataclass
class Alignment:
    latency: int
    errors: int
    bits: int
    inverted: bool
    errors_by_latency: dict = field(repr=False)


def align(sent, received, latencies, first, min_bits=MIN_BITS):
    """Find the latency L at which received[j] == sent[j - L] and count errors.

    Every latency of the window is compared over the same received bits, from
    index first to the last one that every latency can reach in sent. The latency
    with the fewest errors is taken. A stream that arrives inverted aligns at
    the latency with the most errors instead, and every compared bit then counts
    as an error. The alignment is refused when it compares fewer than min_bits,
    when no latency stands out (best error count not below a quarter of the bits
    or above three quarters), or when a second latency comes within half of the
    best one's distance from an uncorrelated count.
    """
    sent = _bit_array(sent, "sent")
    received = _bit_array(received, "received")
    latencies = sorted(set(int(latency) for latency in latencies))
    if not latencies:
        raise BitError("empty latency window")
    if latencies[0] < 0:
        raise BitError("latency window reaches below zero")

    start = max(int(first), latencies[-1])
    stop = min(received.size, sent.size + latencies[0])
    count = stop - start
    if count < min_bits:
        raise BitError(f"{max(count, 0)} bits can be compared, fewer than {min_bits}")

    window = received[start:stop]
    errors = {latency: int(np.count_nonzero(window != sent[start - latency:stop - latency]))
              for latency in latencies}
    score = {latency: abs(count - 2 * value) for latency, value in errors.items()}
    ranked = sorted(latencies, key=lambda latency: score[latency], reverse=True)
    best = ranked[0]
    if 2 * score[best] < count:
        raise BitError(f"no latency in {latencies[0]} to {latencies[-1]} UI aligns: "
                       f"best {errors[best]} of {count} bits in error at {best} UI")
    if len(ranked) > 1 and 2 * score[ranked[1]] >= score[best]:
        raise BitError(f"ambiguous alignment: {errors[best]} errors at {best} UI and "
                       f"{errors[ranked[1]]} at {ranked[1]} UI of {count} bits")
    inverted = 2 * errors[best] > count
    return Alignment(best, errors[best], count, inverted, errors)
