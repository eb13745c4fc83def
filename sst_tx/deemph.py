"""De-emphasis decode table: the segment modes of each setting.

Setting k makes k/32 of each pad's conductance neutral on non-transition bits,
by shunting segments to vmid or by pairing a split-up segment with a split-down
segment of equal weight. Only s2a and s2b are paired, because they are the same
untrimmed cell, so a pair pulls both pads to the middle equally and both
polarities get the same level. A pair across segments of different cells (s4
against s2a and s2b) left the two polarities up to 1.1 dB apart at fast.

The shunt legs are not calibrated, so a row's level moves with the corner and
temperature while the drive legs stay at 50 ohm. The decode therefore reads a
track from the calibrated codes and takes each setting's row from that track's
block of the table. The nominal block makes exactly k/32 neutral. The strong
block (shunt legs stronger than their drive legs, fast) uses one row less from
setting 5 up, and the weak block (cold gates, slow at -40 C) one row more from
setting 6 up, up to 17/32 neutral at setting 16.

Within a neutral weight w the row follows one rule. With a neutral fraction
x = w/32, of which s is in the s2a/s2b pair, a non-transition bit draws
1 - x^2 + 2s of the DC current of a full-swing bit from vddtx, while a
transition bit draws 1 + q, where q is the switching charge relative to the DC
charge of one bit. The rule takes the split fraction nearest (x^2 + q) / 2.
Ties go to fewer split segments, then to making the earlier segments (in the
order s8, s4, s2a, s2b, s1) neutral. s2a is the split-up half. s15 always
drives.

q = 0.16 came from a transistor transient of tx_driver at the typical corner and
setting 0. Measured again on the present driver it is 0.23, which picks the same
rows.

The table is rtl/deemph_table.mem, read by $readmemb in the RTL and by load()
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
WEIGHTS = range(18)
PAIRED = ("s2a", "s2b")
SWITCHING_CHARGE = 0.16

# Track blocks in table order. The driver takes its track from zqcal's shunt step. The code bounds
# below are the earlier rule from the drive codes, which the RTL no longer holds. It is kept only
# for benches run on fixed codes outside calibration (energy, tests/test_driver.py), where a state
# with no track of its own takes it: a pull-up code under STRONG_PU_BELOW (only at fast) picks
# strong, one at least WEAK_SKEW above the pull-down code (only at slow in the cold) weak.
TRACKS = ("nominal", "strong", "weak")
STRONG_PU_BELOW = 18
WEAK_SKEW = 11
CODES = range(64)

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


def weight(row):
    return sum(WEIGHT[s] for s, m in row.items() if m != DRIVE)


def _check_row(where, row):
    if row["s15"] != DRIVE:
        raise TableError(f"{where}: s15 can only drive here")
    for segment, mode in row.items():
        if mode not in (DRIVE, SHUNT, SPLIT_UP, SPLIT_DOWN):
            raise TableError(f"{where}: {segment} has mode {mode}")
    up = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_UP)
    down = sum(WEIGHT[s] for s, m in row.items() if m == SPLIT_DOWN)
    if up != down:
        raise TableError(f"{where}: split-up weight {up} against split-down {down}")


def _check_block(track, rows):
    weights = [weight(row) for row in rows]
    if track == "nominal" and weights != list(SETTINGS):
        raise TableError(f"nominal block: neutral weights {weights}, expected 0 to 16")
    if weights[0] != 0:
        raise TableError(f"{track} block: setting 0 has {weights[0]}/32 neutral")
    for setting in SETTINGS[1:]:
        if not weights[setting - 1] <= weights[setting] <= weights[setting - 1] + 2:
            raise TableError(f"{track} block: setting {setting} goes from {weights[setting - 1]}/32 "
                             f"to {weights[setting]}/32 neutral")


def memory_words(path, pattern, what, error=None):
    """The binary words of a $readmemb file, // comments and blank lines left out.

    Every other line must match pattern (underscores allowed as in Verilog), else error is
    raised naming the line and what the word should be.
    """
    error = error or TableError
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no such table")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        if not pattern.match(text):
            raise error(f"{path}:{number}: not {what}: {text!r}")
        words.append(int(text.replace("_", ""), 2))
    return words


def load(path=None):
    """Every track's rows, settings 0 to 16 each, from the table file, checked row by row."""
    path = Path(path or TABLE)
    words = memory_words(path, WORD, "six 3-bit fields")
    expected = len(TRACKS) * len(SETTINGS)
    if len(words) != expected:
        raise TableError(f"{path}: {len(words)} rows, expected {expected}")
    blocks = {}
    for index, track in enumerate(TRACKS):
        rows = []
        for setting in SETTINGS:
            word_ = words[index * len(SETTINGS) + setting]
            row = {s: (word_ >> (3 * (5 - i))) & 7 for i, s in enumerate(SEGMENTS)}
            _check_row(f"{track} setting {setting}", row)
            rows.append(row)
        _check_block(track, rows)
        blocks[track] = rows
    return blocks


def _setting(setting):
    if isinstance(setting, bool) or not isinstance(setting, int) or setting not in SETTINGS:
        raise ValueError(f"de-emphasis setting {setting!r} can't be built (0 to 16)")
    return setting


def _code(name, code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"{name} code {code!r} is not 0 to 63")
    return code


def track(pu, pd):
    """The table block that the earlier rule picks from the codes, for runs on fixed codes."""
    pu, pd = _code("pull-up", pu), _code("pull-down", pd)
    if pu < STRONG_PU_BELOW:
        return "strong"
    if pu - pd >= WEAK_SKEW:
        return "weak"
    return "nominal"


def _track(name, pu, pd):
    if name is None:
        return track(pu, pd)
    if name not in TRACKS:
        raise ValueError(f"no track {name!r}; the tracks are {', '.join(TRACKS)}")
    return name


def modes(setting, pu, pd, path=None, track=None):
    """Segment mode codes for one setting, keyed s15 ... s1, on the given track or the codes' one."""
    return dict(load(path)[_track(track, pu, pd)][_setting(setting)])


def enables(setting, pu, pd, path=None, track=None):
    """tx_driver's static enable levels for one setting at full swing, on the given track or the codes' one."""
    levels = dict.fromkeys(ENABLE_PINS, 0)
    for segment, mode in modes(setting, pu, pd, path, track).items():
        if mode == OFF:
            continue
        levels[f"{segment}_drive"] = 1
        if mode in NEUTRAL_PINS:
            pin = f"{segment}_{NEUTRAL_PINS[mode]}"
            if pin not in levels:
                raise TableError(f"setting {setting}: {segment} has no {NEUTRAL_PINS[mode]} enable")
            levels[pin] = 1
    return levels


def neutral_db(neutral):
    """Level of a non-transition bit with neutral/32 of the conductance neutral, 0 to 17/32."""
    if isinstance(neutral, bool) or not isinstance(neutral, int) or neutral not in WEIGHTS:
        raise ValueError(f"neutral weight {neutral!r} is outside the tracks' range (0 to 17)")
    return 20 * math.log10(1 - neutral / 32)


def nominal_db(setting, track=None, path=None):
    """Nominal level of a setting, k/32 neutral, or with a track the level of that track's own row.

    The strong and weak rows differ from k/32 so that uncalibrated shunt legs still give the
    setting's nominal level, and the weak row of setting 16 is 17/32 neutral (-6.58 dB).
    """
    setting = _setting(setting)
    if track is None:
        return neutral_db(setting)
    if track not in TRACKS:
        raise ValueError(f"no track {track!r}; the tracks are {', '.join(TRACKS)}")
    return neutral_db(weight(load(path)[track][setting]))


def split_fraction(row):
    return sum(WEIGHT[s] for s, m in row.items() if m in (SPLIT_UP, SPLIT_DOWN)) / 32


def dc_current(row):
    """DC current of a non-transition bit relative to a full-swing bit."""
    x = weight(row) / 32
    return 1 - x * x + 2 * split_fraction(row)


def candidates(neutral):
    """Every row with the given neutral weight that pairs only s2a with s2b."""
    if neutral not in WEIGHTS:
        raise ValueError(f"neutral weight {neutral!r} can't be built (0 to 17)")
    free = SEGMENTS[1:]
    rows = []
    for states in itertools.product((DRIVE, SHUNT, SPLIT_UP, SPLIT_DOWN), repeat=len(free)):
        row = {"s15": DRIVE, **dict(zip(free, states))}
        if any(row[s] in (SPLIT_UP, SPLIT_DOWN) for s in free if s not in PAIRED):
            continue
        if row["s2a"] == SPLIT_DOWN or weight(row) != neutral:
            continue
        try:
            _check_row("candidate", row)
        except TableError:
            continue
        rows.append(row)
    return rows


def rule_choice(neutral, q=SWITCHING_CHARGE):
    """The row the table's rule picks for a neutral weight."""
    target = ((neutral / 32) ** 2 + q) / 2

    def key(row):
        split = [s for s in SEGMENTS if row[s] in (SPLIT_UP, SPLIT_DOWN)]
        order = tuple(0 if row[s] != DRIVE else 1 for s in SEGMENTS)
        return (round(abs(split_fraction(row) - target), 9), len(split), order)

    return min(candidates(neutral), key=key)


def word(row):
    return "_".join(f"{row[s]:03b}" for s in SEGMENTS)
