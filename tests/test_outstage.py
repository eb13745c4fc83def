import re

import pytest

from sst_tx.spice import NETLIST_DIR, ROOT

LIMIT = 150
NETLIST = NETLIST_DIR / "tx_outstage.spice"
LAYOUT = ROOT / "build" / "layout" / "tx_outstage.gds"
EXTRACTED = ROOT / "build" / "extracted" / "tx_outstage.spice"
MERGED = ROOT / "build" / "layout" / "tx_outstage.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE = {"rppd": 3, "rhigh": 3, "cap_cmim": 2}
# signoff ties each floating resistor-body node to ground through this
TIE_OHM = 1e12


def device_count(path):
    """Kit devices in one subcircuit netlist.

    Transistors, resistors and MIM capacitors are X instances of the kit's
    subcircuits. Plain C elements are wiring, not devices, so they are not
    counted.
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


def extracted_count(path):
    """Devices in Magic's flat extraction of tx_outstage, a multi-finger transistor counted once.

    Fingers are the transistors of one model and length that share gate, body and the pair of
    diffusion nets. Resistors and MIM capacitors count one each. Wiring capacitors and the ties of
    floating nodes are not devices.
    """
    lines = path.read_text().splitlines()
    if not any(line.startswith(".subckt tx_outstage ") for line in lines):
        raise ValueError(f"{path}: no tx_outstage subcircuit")
    if not any(line.split()[:1] == [".ends"] for line in lines):
        raise ValueError(f"{path}: subcircuit not closed")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    transistors = set()
    passives = 0
    for line in joined:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Cc":
            continue
        if words[0][0] in "Rr":
            if len(words) != 4 or float(words[3]) < TIE_OHM:
                raise ValueError(f"{path}: resistor that is not a tie: {line}")
            continue
        if words[0][0] not in "Xx":
            raise ValueError(f"{path}: unexpected element: {line}")
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1]
        if model in MOS:
            if len(nodes) != 5 or "l" not in params:
                raise ValueError(f"{path}: garbled transistor: {line}")
            drain, gate, source, body = nodes[:4]
            transistors.add((model, params["l"], gate, body, frozenset((drain, source))))
        elif model in PASSIVE:
            if len(nodes) != PASSIVE[model] + 1:
                raise ValueError(f"{path}: garbled {model}: {line}")
            passives += 1
        else:
            raise ValueError(f"{path}: unexpected instance {line}")
    return len(transistors) + passives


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


def test_extracted_outstage_is_within_the_device_limit():
    # make extract writes it from the drawn layout, ahead of the tests (make test depends on it)
    if not LAYOUT.exists():
        pytest.fail(f"{LAYOUT} missing: run make layout")
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} missing: run make extract")
    if EXTRACTED.stat().st_mtime < LAYOUT.stat().st_mtime:
        pytest.fail(f"{EXTRACTED} is older than {LAYOUT}: run make extract")
    count = extracted_count(EXTRACTED)
    assert count <= LIMIT, count
    assert count == device_count(NETLIST), (count, device_count(NETLIST))


def test_merged_extraction_keeps_every_device():
    if not MERGED.exists():
        pytest.fail(f"{MERGED} missing: run make layout")
    assert extracted_count(MERGED) == device_count(NETLIST)


def test_extracted_count_of_a_known_netlist(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt tx_outstage a b g h vddtx vss\n"
                    "X0 a g b vss sg13_lv_nmos w=5u l=0.13u\n"
                    "X1 b g a vss sg13_lv_nmos w=5u l=0.13u\n"
                    "X2 a g b vss sg13_lv_nmos ad=1p w=5u l=0.13u\n"
                    "X3 a h b vss sg13_lv_nmos w=5u l=0.13u\n"
                    "X4 a g b vss sg13_lv_nmos w=5u l=0.4u\n"
                    "X5 a g b vddtx sg13_lv_pmos w=5u l=0.13u\n"
                    "X6 a b vss rppd l=1u w=2u\n"
                    "X7 a b vss rppd l=1u w=2u\n"
                    "X8 a vss cap_cmim\n+ l=27u w=27u\n"
                    "Cw1 a b 1.2e-16\n"
                    "Rfloat0 n1 0 1e15\n"
                    ".ends\n")
    # fingers X0-X2 are one device; another gate, another length and a PMOS are three more
    assert extracted_count(path) == 7


def test_extracted_count_fails_on_garbled_netlists(tmp_path):
    path = tmp_path / "flat.spice"
    body = ".subckt tx_outstage a b vss\n{}.ends\n"
    for bad in ("X0 a b vss somecell\n", "X0 a b sg13_lv_nmos w=1u l=0.13u\n", "R1 a b 100\n",
                "M1 a b vss vss sg13_lv_nmos\n", "X1 a b rppd l=1u w=1u\n"):
        path.write_text(body.format(bad))
        with pytest.raises(ValueError):
            extracted_count(path)
    path.write_text(".subckt tx_outstage a b vss\nX6 a b vss rppd l=1u w=2u\n")
    with pytest.raises(ValueError):
        extracted_count(path)
    with pytest.raises(FileNotFoundError):
        extracted_count(tmp_path / "missing.spice")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_capacitance(path):
    """Total wiring capacitance of each net, in F, from the C elements of an extracted netlist."""
    total = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: garbled capacitor: {line}")
        value = spice_number(words[3])
        if value < 0:
            raise ValueError(f"{path}: negative capacitor: {line}")
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError(f"{path}: no capacitor")
    return total


def asymmetry(total, first, second):
    """Relative difference of two nets' capacitance, against the larger."""
    a, b = total[first], total[second]
    return abs(a - b) / max(a, b)


def test_pads_and_segments_are_symmetric():
    if not MERGED.exists():
        pytest.fail(f"{MERGED} missing: run make layout")
    total = net_capacitance(MERGED)
    pairs = [("txp", "txn")] + [(port, "n" + port[1:]) for port in total if re.match(r"^p\d+[ab]?_\w+$", port)]
    assert len(pairs) == 59, len(pairs)
    worst = max(pairs, key=lambda pair: asymmetry(total, *pair))
    assert asymmetry(total, *worst) < 0.01, (worst, total[worst[0]], total[worst[1]])


def test_asymmetry_of_known_nets(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("C1 txp vss 30f\nC2 txn vss 20e-15\nC3 txp txn 10f\nC4 a b 1f\n")
    total = net_capacitance(path)
    assert total["txp"] == pytest.approx(40e-15)
    assert total["txn"] == pytest.approx(30e-15)
    assert asymmetry(total, "txp", "txn") == pytest.approx(0.25)
    assert asymmetry(total, "txn", "txp") == pytest.approx(0.25)
    path.write_text("C1 txp vss\n")
    with pytest.raises(ValueError):
        net_capacitance(path)
    path.write_text("X1 a b vss rppd l=1u w=1u\n")
    with pytest.raises(ValueError):
        net_capacitance(path)
