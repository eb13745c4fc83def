"""Codes and shunt track that zqcal finds on the replica of a corner, as the driver gets them."""

import resource
from pathlib import Path

from sst_tx import deemph, replica, zqsearch


class CalibrationError(RuntimeError):
    pass


def codes(corner, folder):
    """Replica table at the corner, then the zqcal search on it in Icarus.

    Returns the pull-up and pull-down codes, the shunt track the driver's decode takes with them,
    the fail flag and the CPU seconds of both runs. A failed search raises.
    """
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = replica.table(corner, folder / "replica")
    found = zqsearch.find_codes(table, folder / "zqsearch")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if found["fail"]:
        raise CalibrationError(f"zqcal failed on the replica table of {corner} "
                               f"(pu {found['pu']}, pd {found['pd']})")
    found.setdefault("track", deemph.track(found["pu"], found["pd"]))
    found["cpu"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found
