"""De-emphasis decode table: the segment modes of each setting.

Setting k makes k/32 of each pad's conductance neutral on non-transition bits,
by shunting segments to vmid or by pairing a split-up segment with a split-down
segment of equal weight. With a neutral fraction x, of which s is in split
pairs, a non-transition bit draws 1 - x^2 + 2s of the DC current of a full-swing
bit from vddtx, while a transition bit draws 1 + q, where q is the charge that
a full transition puts into the pads and inner nodes relative to the DC charge
of one bit. The table therefore takes, for every setting, the buildable split
fraction nearest (x^2 + q) / 2. Ties go to fewer split segments, then to making
the earlier segments (in the order s8, s4, s2a, s2b, s1) neutral. The half of a
split pair that holds the earlier segment is the split-up half. s15 always
drives.

q = 0.16 was taken from a transistor transient of tx_driver at the typical
corner and setting 0 (all segments driving), integrating the vddtx current over
each bit: transition bits that leave a settled level drew 2.81 pC and
non-transition bits 2.41 pC. At setting 16 this rule gives s8 shunt, s4
split-up, s2a and s2b split-down (x = 1/2, s = 1/4), for which the same
transient gave 2.70 to 2.83 pC on transition bits and 2.65 to 2.95 pC on
non-transition bits.

The table is rtl/deemph_table.mem, read by $readmemb in the RTL and by modes()
here.
"""

import itertools
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "deemph_table.mem"

SEGMENTS = ("s15", "s8", "s4", "s2a", "s2b", "s1")
WEIGHT = {"s15": 15, "s8": 8, "s4": 4, "s2a": 2, "s2b": 2, "s1": 1}
OFF, DRIVE, SHUNT, SPLIT_UP, SPLIT_DOWN = range(5)
MODE_NAMES = {OFF: "off", DRIVE: "drive", SHUNT: "shunt", SPLIT_UP: "split-up", SPLIT_DOWN: "split-down"}
SETTINGS = range(17)
SWITCHING_CHARGE = 0.16

# impedance codes until calibration exists, about 50 ohm per pad at tt
PU_CODE = 25
PD_CODE = 20

# Static enables of tx_driver, decoded in the RTL. drive sets what a segment does on
# transition bits. shunt, up and down set a non-transition bit instead: shunt to vmid,
# pull-up on, or pull-down on. A segment with shunt and no drive shunts on every bit,
# which is how the swing field parks a segment. s15 only drives, so it has one enable.
NEUTRAL_PINS = {SHUNT: "shunt", SPLIT_UP: "up", SPLIT_DOWN: "down"}
ENABLE_PINS = ("s15_drive",) + tuple(f"{segment}_{name}" for segment in SEGMENTS[1:]
                                     for name in ("drive", "shunt", "up", "down"))

WORD = re.compile(r"^[01]{3}(_?[01]{3}){5}$")


class TableError(ValueError):
    pass


def _check_row(setting, row):
    if row["s15"] != DRIVE:
        raise TableError(f"setting {setting}: s15 can only drive here")
    for segment, mode in row.items():
        if mode not in (DRIVE, SHUNT, SPLIT_UP, SPLIT_DOWN):
            raise TableError(f"setting {setting}: {segment} has mode {mode}")
    up = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_UP)
    down = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_DOWN)
    if up != down:
        raise TableError(f"setting {setting}: split-up weight {up} against split-down {down}")
    neutral = sum(WEIGHT[s] for s, m in row.items() if m != DRIVE)
    if neutral != setting:
        raise TableError(f"setting {setting}: {neutral}/32 neutral instead of {setting}/32")


def load(path=TABLE):
    """Every setting's modes from the table file, checked row by row."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: no such table")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        if not WORD.match(text):
            raise TableError(f"{path}:{number}: not six 3-bit fields: {text!r}")
        words.append(int(text.replace("_", ""), 2))
    if len(words) != len(SETTINGS):
        raise TableError(f"{path}: {len(words)} rows, expected {len(SETTINGS)}")
    rows = []
    for setting, word in enumerate(words):
        row = {s: (word >> (3 * (5 - i))) & 7 for i, s in enumerate(SEGMENTS)}
        _check_row(setting, row)
        rows.append(row)
    return rows


def _setting(setting):
    if isinstance(setting, bool) or not isinstance(setting, int) or setting not in SETTINGS:
        raise ValueError(f"de-emphasis setting {setting!r} can't be built (0 to 16)")
    return setting


def modes(setting, path=TABLE):
    """Segment mode codes for one setting, keyed s15 ... s1."""
    return dict(load(path)[_setting(setting)])


def enables(setting, path=TABLE):
    """tx_driver's static enable levels for one setting at full swing."""
    levels = dict.fromkeys(ENABLE_PINS, 0)
    for segment, mode in modes(setting, path).items():
        if mode == OFF:
            continue
        levels[f"{segment}_drive"] = 1
        if mode in NEUTRAL_PINS:
            pin = f"{segment}_{NEUTRAL_PINS[mode]}"
            if pin not in levels:
                raise TableError(f"setting {setting}: {segment} has no {NEUTRAL_PINS[mode]} enable")
            levels[pin] = 1
    return levels


def nominal_db(setting):
    return 20 * math.log10(1 - _setting(setting) / 32)


def neutral_fraction(setting, path=TABLE):
    row = modes(setting, path)
    return sum(WEIGHT[s] for s, m in row.items() if m != DRIVE) / 32


def split_fraction(setting, path=TABLE):
    row = modes(setting, path)
    return sum(WEIGHT[s] for s, m in row.items() if m in (SPLIT_UP, SPLIT_DOWN)) / 32


def dc_current(setting, path=TABLE):
    """DC current of a non-transition bit relative to a full-swing bit."""
    x = neutral_fraction(setting, path)
    return 1 - x * x + 2 * split_fraction(setting, path)


def candidates(setting):
    """Every buildable row for a setting, as mode dicts."""
    k = _setting(setting)
    free = SEGMENTS[1:]
    rows = []
    for states in itertools.product((DRIVE, SHUNT, SPLIT_UP, SPLIT_DOWN), repeat=len(free)):
        row = {"s15": DRIVE, **dict(zip(free, states))}
        try:
            _check_row(k, row)
        except TableError:
            continue
        rows.append(row)
    return rows


def rule_choice(setting, q=SWITCHING_CHARGE):
    """The row the table's rule picks for a setting."""
    x = _setting(setting) / 32
    target = (x * x + q) / 2

    def key(row):
        split = [s for s in SEGMENTS if row[s] in (SPLIT_UP, SPLIT_DOWN)]
        s = sum(WEIGHT[seg] for seg in split) / 32
        order = tuple(0 if row[seg] != DRIVE else 1 for seg in SEGMENTS)
        return (round(abs(s - target), 9), len(split), order)

    # the earlier segment of a pair goes split-up
    rows = [row for row in candidates(setting)
            if not any(row[s] == SPLIT_DOWN and all(row[t] != SPLIT_UP for t in SEGMENTS[:SEGMENTS.index(s)])
                       for s in SEGMENTS)]
    return min(rows, key=key)


def word(row):
    return "_".join(f"{row[s]:03b}" for s in SEGMENTS)
