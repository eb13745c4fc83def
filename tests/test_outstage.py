import re

import pytest

from sst_tx.spice import NETLIST_DIR

LIMIT = 150
NETLIST = NETLIST_DIR / "tx_outstage.spice"


def device_count(path):
    """Kit devices in one subcircuit netlist.

    Transistors, resistors and MIM capacitors are X instances of the kit's
    subcircuits. Plain C elements are wire-load estimates, which the drawn
    layout replaces with its own extraction, so they are not counted.
    """
    lines = path.read_text().splitlines()
    if not any(line.startswith(".subckt tx_outstage ") for line in lines):
        raise ValueError(f"{path}: no tx_outstage subcircuit")
    if not any(line.strip() == ".ends" for line in lines):
        raise ValueError(f"{path}: subcircuit not closed")
    count = 0
    for line in lines:
        if re.match(r"^X\S+\s", line):
            model = [w for w in line.split() if "=" not in w][-1]
            if not re.match(r"^(sg13_lv_[np]mos|rppd|rhigh|cap_cmim)$", model):
                raise ValueError(f"{path}: unexpected instance {line}")
            count += 1
    return count


def test_outstage_is_within_the_device_limit():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} missing: run make netlists")
    count = device_count(NETLIST)
    assert 0 < count <= LIMIT, count


def test_count_of_a_known_netlist(tmp_path):
    path = tmp_path / "tx_outstage.spice"
    path.write_text(".subckt tx_outstage a b vddtx vss\n"
                    "XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=32\n"
                    "XR1 a b vss rppd w=4e-6 l=1e-6 m=1 b=0\n"
                    "XC1 a vss cap_cmim w=39e-6 l=39e-6 m=1\n"
                    "C1 a vss 10f m=1\n"
                    ".ends\n")
    assert device_count(path) == 3


def test_count_above_the_limit_fails(tmp_path):
    path = tmp_path / "tx_outstage.spice"
    body = "".join(f"XM{i} a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n" for i in range(LIMIT + 1))
    path.write_text(".subckt tx_outstage a b vddtx vss\n" + body + ".ends\n")
    assert device_count(path) > LIMIT


def test_garbled_netlists_fail(tmp_path):
    path = tmp_path / "tx_outstage.spice"
    path.write_text("XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        device_count(path)
    path.write_text(".subckt tx_outstage a b\nXU1 a b somecell\n.ends\n")
    with pytest.raises(ValueError):
        device_count(path)
    with pytest.raises(FileNotFoundError):
        device_count(tmp_path / "missing.spice")
