"""The driver's segment lines and class lines as functions of the bits sent, and bench sources for them."""

import numbers

LINES = ("data", "data_b", "rise", "rise_b", "fall", "fall_b", "trans", "trans_b")
# trans_b also keys the non-transition leg set of tx_balance, so only one class line of its own
CLASS_LINES = ("trans_steady",)
DRIVER_LINES = LINES + CLASS_LINES

# bench line drivers: a source through SOURCE_OHM into two kit inverters, about as strong as
# the output inverter of tx_mux2
SOURCE_OHM = 50
FIRST_CELL = "sg13g2_inv_1"
LAST_CELL = "sg13g2_inv_2"


class LineError(ValueError):
    pass


def _bit(name, value):
    # numpy integers are taken, bools and floats are not
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value not in (0, 1):
        raise LineError(f"{name} = {value!r} is not 0 or 1")
    return int(value)


def levels(bit, previous):
    """Level of every segment line for a bit that follows previous."""
    bit, previous = _bit("bit", bit), _bit("previous bit", previous)
    rise = int(bit and not previous)
    fall = int(previous and not bit)
    trans = bit ^ previous
    return {"data": bit, "data_b": 1 - bit, "rise": rise, "rise_b": 1 - rise,
            "fall": fall, "fall_b": 1 - fall, "trans": trans, "trans_b": 1 - trans}


def class_levels(bit, previous, before):
    """Level of every class line for a bit after previous, which followed before."""
    bit, previous, before = _bit("bit", bit), _bit("previous bit", previous), _bit("bit before", before)
    now, then = bit ^ previous, previous ^ before
    return {"trans_steady": int(now and not then)}


def sequences(bits, previous=None, before=None):
    """Every segment and class line, bit by bit, over a bit sequence.

    previous and before are the two bits ahead of the sequence. They default to
    the first bit, so the sequence starts after a steady run.
    """
    bits = [_bit("bit", b) for b in bits]
    if not bits:
        raise LineError("no bits")
    previous = bits[0] if previous is None else previous
    before = previous if before is None else before
    history = [before, previous] + bits
    out = {name: [] for name in DRIVER_LINES}
    for index in range(2, len(history)):
        row = levels(history[index], history[index - 1])
        row.update(class_levels(history[index], history[index - 1], history[index - 2]))
        for name, level in row.items():
            out[name].append(level)
    return out


def _corners(levels_, vdd, ui, edge, start):
    """(time, volts) corners of a level list, one level a UI from start, edges of 0-100% time edge."""
    if not levels_:
        raise LineError("no levels")
    if not 0 < edge < ui:
        raise LineError(f"edge {edge!r} s is not inside one UI of {ui!r} s")
    points = [(0.0, vdd * levels_[0])]
    for index in range(1, len(levels_)):
        if levels_[index] != levels_[index - 1]:
            at = start + index * ui
            points += [(at - edge / 2, vdd * levels_[index - 1]), (at + edge / 2, vdd * levels_[index])]
    return points


def pwl(levels_, vdd, ui, edge, start=0.0):
    """PWL text of a level list, one level a UI from start, with edges of the given 0-100% time."""
    points = _corners(levels_, vdd, ui, edge, start)
    pairs = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


class Behavioural(str):
    """A line's source value written as a B-source expression, which sets no breakpoints."""


def held_pwl(points):
    """The waveform of a PWL source's (time, volts) corners as a B-source expression of time."""
    if not points:
        raise LineError("no points for a B-source")
    if len(points) == 1:
        return Behavioural(f"v = {points[0][1]:.6g}")

    # pwl() of a B-source carries its last slope on past the last point, where a PWL source
    # holds the last value, so the last level is held for another second
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{t * 1e12:.3f}e-12, {v:.6g}" for t, v in held]
    rows = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return Behavioural("v = pwl(time, " + ",\n+ ".join(rows) + ")")


def behavioural(levels_, vdd, ui, edge, start=0.0):
    """The waveform of pwl() as a B-source expression of time, for a source without breakpoints."""
    return held_pwl(_corners(levels_, vdd, ui, edge, start))


def bit_sources(bits, vdd, ui, edge, start=0.0, previous=None, names=DRIVER_LINES, breakpoints=True):
    """PWL of every named line for bits sent from start, bit n over [start + n ui, start + (n+1) ui).

    Without breakpoints each line gets the same waveform from a B-source.
    """
    found = sequences(bits, previous)
    unknown = set(names) - set(found)
    if unknown:
        raise LineError(f"no lines {sorted(unknown)}")
    shape = pwl if breakpoints else behavioural
    return {name: shape(found[name], vdd, ui, edge, start) for name in names}


def drivers(values, supply="vdd", ground="vss", wire=None):
    """Deck lines that drive each line from its source value through SOURCE_OHM and two kit inverters.

    values maps a line to a source value (a DC level or a PWL, or a Behavioural expression for
    a B-source). The two inverters keep the line's polarity. wire adds a capacitor of that many
    farads on each line.
    """
    unknown = set(values) - set(DRIVER_LINES)
    if unknown:
        raise LineError(f"no lines {sorted(unknown)}")
    out = []
    for name, value in values.items():
        source = f"bl_{name}" if isinstance(value, Behavioural) else f"vl_{name}"
        out += [f"{source} {name}_src 0 {value}",
                f"rl_{name} {name}_src {name}_in {SOURCE_OHM}",
                f"xl_{name}1 {name}_mid {name}_in {supply} {ground} {FIRST_CELL}",
                f"xl_{name}2 {name} {name}_mid {supply} {ground} {LAST_CELL}"]
        if wire:
            out.append(f"cwl_{name} {name} {ground} {wire:.4g}")
    return out
