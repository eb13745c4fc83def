"""Balance table: the tx_balance code of each setting on each shunt track.

tx_balance bleeds code x 0.25 mA (at tt) from vddtx on non-transition bits, which
makes up the switching charge that transition bits draw and the DC current that
a setting's row leaves short. The table is rtl/balance_table.mem, read by
$readmemb in deemph_decode and by load() here. It is written by
benches/balance_table.py from supply-bench runs.
"""

import re
from pathlib import Path

from sst_tx import deemph

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "balance_table.mem"

BITS = 4
CODES = range(2 ** BITS)
PINS = tuple(f"bal{i}" for i in range(BITS))
WORD = re.compile(r"^[01]{4}$")


class TableError(ValueError):
    pass


def load(path=None):
    """Every track's codes, settings 0 to 16 each, in deemph.TRACKS order."""
    path = Path(path or TABLE)
    words = deemph.memory_words(path, WORD, "a 4-bit code", TableError)
    settings = len(deemph.SETTINGS)
    expected = len(deemph.TRACKS) * settings
    if len(words) != expected:
        raise TableError(f"{path}: {len(words)} codes, expected {expected}")
    return {track: words[index * settings:(index + 1) * settings] for index, track in enumerate(deemph.TRACKS)}


def code(setting, track, path=None):
    """The balance code of a setting on a track."""
    if track not in deemph.TRACKS:
        raise ValueError(f"no track {track!r}; the tracks are {', '.join(deemph.TRACKS)}")
    if isinstance(setting, bool) or not isinstance(setting, int) or setting not in deemph.SETTINGS:
        raise ValueError(f"de-emphasis setting {setting!r} can't be built (0 to 16)")
    return load(path)[track][setting]


def levels(value):
    """Logic level of each bal pin for a code."""
    if isinstance(value, bool) or not isinstance(value, int) or value not in CODES:
        raise ValueError(f"balance code {value!r} is not 0 to {CODES[-1]}")
    return {pin: (value >> i) & 1 for i, pin in enumerate(PINS)}


def text(blocks, header):
    """The .mem text of a table {track: [code of setting 0 ... 16]}, below the given comment lines."""
    lines = [f"// {line}" if line else "//" for line in header]
    for track in deemph.TRACKS:
        codes = blocks[track]
        if len(codes) != len(deemph.SETTINGS):
            raise TableError(f"{track} block: {len(codes)} codes, expected {len(deemph.SETTINGS)}")
        lines.append(f"// {track} track")
        for setting, value in enumerate(codes):
            levels(value)
            lines.append(f"{value:04b} // {setting:2d}")
    return "\n".join(lines) + "\n"
