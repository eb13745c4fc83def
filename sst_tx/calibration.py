"""Codes and shunt track that zqcal finds on the replica of a corner, as the driver gets them."""

import resource
from pathlib import Path

from sst_tx import deemph, replica, zqsearch


class CalibrationError(RuntimeError):
    pass


def codes(corner, folder, temp=None):
    """Replica table at the corner, then the zqcal search on it in Icarus.

    Returns the pull-up and pull-down codes, the shunt track that zqcal's shunt step picked and
    that the driver's decode takes with them, the fail flag and the CPU seconds of both runs. temp,
    where given, replaces the corner's temperature. A failed search raises.
    """
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = replica.table(corner, folder / "replica", temp=temp)
    found = zqsearch.find_codes(table, folder / "zqsearch")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if found["fail"]:
        raise CalibrationError(f"zqcal failed on the replica table of {corner} "
                               f"(pu {found['pu']}, pd {found['pd']})")
    if found.get("track") not in deemph.TRACKS:
        raise CalibrationError(f"the search on {corner} returned no shunt track")
    found["cpu"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found
