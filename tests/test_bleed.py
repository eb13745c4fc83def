"""tx_balance on transistors: every leg set bleeds in the bits of the classes it serves and in no other."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from sst_tx import balance, deemph, drivestate, prbs, spice  # noqa: E402

RUNS = spice.BUILD / "tests" / "bleed"
CORNER = "tt"
# 24 compared bits of PRBS7 hold every class at least four times
COMPARED = 24
# one leg unit bleeds about 0.25 mA at tt, 0.1 pC in a 400 ps bit
UNIT_PC = 0.1


def class_charges(name, code):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    setup = drivestate.setup(CORNER, folder)
    stream = prbs.prbs(supply.PATTERN[0], supply.SETTLE_BITS + COMPARED + supply.TAIL_BITS, supply.PATTERN[1])
    data, _ = supply.transient(CORNER, folder, setup, deemph.PU_CODE, deemph.PD_CODE, stream, "nominal", code)
    found = supply.measure(data, stream, setup.vdd, count=COMPARED)
    return {name: found[name] * 1e12 for name in supply.CLASSES}


@pytest.fixture(scope="module")
def bleed():
    """Charge that every leg set at its top code adds to each class, in pC."""
    top = balance.CODES[-1]
    off = class_charges("off", balance.Code(*([0] * len(balance.CLASSES))))
    on = class_charges("top", balance.Code(*([top] * len(balance.CLASSES))))
    return {name: on[name] - off[name] for name in supply.CLASSES}, top


def test_bleed_only_in_its_classes(bleed):
    """A transition after a transition draws the most charge, so no set serves it, and every other
    class gets the top code of the one set that serves it. A set keyed one inversion short bleeds in
    the complement of its classes, which puts its whole top code on the transitions after a
    transition. The edges of the bleed spill up to about one unit into the neighbouring windows.
    """
    added, top = bleed
    print("bleed added at the top code (pC): " + ", ".join(f"{name} {value:.3f}" for name, value in added.items()))
    assert abs(added["transition_after_transition"]) < 3 * UNIT_PC
    for name in supply.CLASSES[1:]:
        assert 0.6 * top * UNIT_PC < added[name] < 1.5 * top * UNIT_PC, name
