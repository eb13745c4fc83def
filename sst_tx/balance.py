"""Balance table: the tx_balance codes of each setting on each shunt track, one code a leg set.

tx_balance holds two leg sets. The steady set is keyed on trans_b and bleeds on every
non-transition bit, and the trans_steady set on its class line bleeds on a transition after a
non-transition bit. Each set bleeds code x 0.25 mA (at tt) from vddtx in the bits it serves, which
makes up the switching charge that a transition after a transition draws and the DC current that a
setting's row leaves short. The table is rtl/balance_table.mem, read by $readmemb in deemph_decode
and by load() here. It is written by benches/balance_table.py from supply-bench runs.

A word of the table holds the two codes as the RTL's bal_code[7:0]: trans_steady in bits 7 to 4
and steady in 3 to 0.
"""

import re
from collections import namedtuple
from pathlib import Path

from sst_tx import deemph

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "balance_table.mem"

CLASSES = ("steady", "trans_steady")
# the driver line that switches each set
LINES = {"steady": "trans_b", "trans_steady": "trans_steady"}
PREFIX = {"steady": "bs", "trans_steady": "bts"}
BITS = 4
CODES = range(2 ** BITS)
PINS = tuple(f"{PREFIX[name]}{i}" for name in CLASSES for i in range(BITS))
WORD = re.compile(r"^[01]{4}_[01]{4}$")

Code = namedtuple("Code", CLASSES)


class TableError(ValueError):
    pass


def code_of(value):
    """A Code from a Code, or from one code a set in CLASSES order."""
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != len(CLASSES):
        raise ValueError(f"balance code {value!r} is not one code for each of {', '.join(CLASSES)}")
    for name, part in zip(CLASSES, value):
        if isinstance(part, bool) or not isinstance(part, int) or part not in CODES:
            raise ValueError(f"{name} balance code {part!r} is not 0 to {CODES[-1]}")
    return Code(*(int(part) for part in value))


def word(value):
    """The bal_code word of a code."""
    value = code_of(value)
    return sum(part << (BITS * index) for index, part in enumerate(value))


def from_word(number):
    if isinstance(number, bool) or not isinstance(number, int) or not 0 <= number < 2 ** (BITS * len(CLASSES)):
        raise ValueError(f"balance word {number!r} is not {BITS * len(CLASSES)} bits")
    return Code(*((number >> (BITS * index)) & (2 ** BITS - 1) for index in range(len(CLASSES))))


def parse(text):
    """A code from its command-line form, one code a set in CLASSES order: '9,3'."""
    parts = str(text).split(",")
    try:
        values = [int(part) for part in parts]
    except ValueError:
        raise ValueError(f"balance code {text!r} is not {len(CLASSES)} integers joined by commas") from None
    return code_of(values)


def load(path=None):
    """Every track's codes, settings 0 to 16 each, in deemph.TRACKS order."""
    path = Path(path or TABLE)
    words = deemph.memory_words(path, WORD, "two 4-bit codes joined by an underscore", TableError)
    settings = len(deemph.SETTINGS)
    expected = len(deemph.TRACKS) * settings
    if len(words) != expected:
        raise TableError(f"{path}: {len(words)} codes, expected {expected}")
    codes = [from_word(number) for number in words]
    return {track: codes[index * settings:(index + 1) * settings] for index, track in enumerate(deemph.TRACKS)}


def code(setting, track, path=None):
    """The balance code of a setting on a track."""
    if track not in deemph.TRACKS:
        raise ValueError(f"no track {track!r}; the tracks are {', '.join(deemph.TRACKS)}")
    if isinstance(setting, bool) or not isinstance(setting, int) or setting not in deemph.SETTINGS:
        raise ValueError(f"de-emphasis setting {setting!r} can't be built (0 to 16)")
    return load(path)[track][setting]


def levels(value):
    """Logic level of each balance pin for a code."""
    value = code_of(value)
    return {f"{PREFIX[name]}{i}": (part >> i) & 1 for name, part in zip(CLASSES, value) for i in range(BITS)}


def memory_word(value):
    bits = f"{word(value):0{BITS * len(CLASSES)}b}"
    return "_".join(bits[i:i + BITS] for i in range(0, len(bits), BITS))


def text(blocks, header):
    """The .mem text of a table {track: [code of setting 0 ... 16]}, below the given comment lines."""
    lines = [f"// {line}" if line else "//" for line in header]
    for track in deemph.TRACKS:
        codes = blocks[track]
        if len(codes) != len(deemph.SETTINGS):
            raise TableError(f"{track} block: {len(codes)} codes, expected {len(deemph.SETTINGS)}")
        lines.append(f"// {track} track: trans_steady, steady")
        for setting, value in enumerate(codes):
            lines.append(f"{memory_word(value)} // {setting:2d}")
    return "\n".join(lines) + "\n"
