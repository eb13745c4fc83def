"""A redrawn schematic must netlist to the same circuit as before its redraw."""

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from sst_tx.netlist import netlist
from sst_tx.spice import ROOT

BEFORE = ROOT / "tests" / "cases" / "netlist_before"
CASES = ROOT / "tests" / "cases" / "redraw"
CELLS = ROOT / "cells"

# nodes ahead of the model or value, by element letter (X instances take all but the last)
NODE_COUNT = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4}
SYMMETRIC = {"c", "r", "l"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")

BRANCH_LIMIT = 20000
REPORT_LIMIT = 12


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: tuple
    nodes: tuple
    line: str

    @property
    def symmetric(self):
        return self.kind[0] in SYMMETRIC


@dataclass
class Circuit:
    name: str
    ports: tuple
    directions: dict
    devices: list = field(default_factory=list)

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nodes))
        return list(seen)


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        return text.lower()
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return float(f"{number:.9g}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        elif line.startswith("*+"):
            if not lines or not lines[-1].startswith("*"):
                raise NetlistError(f"comment continuation after a card: {raw}")
            lines[-1] += " " + line[2:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    name = tokens[0]
    letter = name[0].lower()
    if letter != "x" and letter not in NODE_COUNT:
        raise NetlistError(f"element type {name[0]} is not compared: {line}")

    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"garbled parameter {token!r}: {line}")
            if key.lower() in params:
                raise NetlistError(f"parameter {key} given twice: {line}")
            params[key.lower()] = value(text)
        elif params:
            raise NetlistError(f"node or value after a parameter: {line}")
        else:
            positional.append(token.lower())

    # every element here needs a model or value behind its nodes
    count = len(positional) - 1 if letter == "x" else NODE_COUNT[letter]
    if count < 1 or len(positional) < count + 1:
        raise NetlistError(f"too few nodes or no model: {line}")
    nodes = tuple(positional[:count])
    rest = tuple(value(token) for token in positional[count:])
    kind = (letter, rest, tuple(sorted(params.items())))
    return Device(name, kind, nodes, line)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    circuit = None
    closed = False
    names = set()
    for line in logical_lines(path.read_text()):
        lowered = line.lower()
        if not line:
            continue
        if lowered.startswith("*.pininfo"):
            if circuit is None or closed:
                raise NetlistError(f"{path}: pin info outside the subcircuit")
            for item in line.split()[1:]:
                pin, _, direction = item.rpartition(":")
                if not pin or direction.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{path}: garbled pin info {item!r}")
                circuit.directions[pin.lower()] = direction.upper()
            continue
        if line.startswith("*"):
            continue
        if lowered.startswith(".subckt"):
            if circuit is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            words = lowered.split()
            if len(words) < 2 or any("=" in word for word in words):
                raise NetlistError(f"{path}: garbled or parameterised .subckt line: {line}")
            if len(set(words[2:])) != len(words) - 2:
                raise NetlistError(f"{path}: a port is listed twice: {line}")
            circuit = Circuit(words[1], tuple(words[2:]), {})
            continue
        if lowered.split()[0] == ".ends":
            if circuit is None or closed:
                raise NetlistError(f"{path}: .ends without a subcircuit")
            closed = True
            continue
        if lowered == ".end" and closed:
            continue
        if line.startswith("."):
            raise NetlistError(f"{path}: card not compared: {line}")
        if circuit is None or closed:
            raise NetlistError(f"{path}: device outside the subcircuit: {line}")
        device = parse_device(line)
        if device.name.lower() in names:
            raise NetlistError(f"{path}: device {device.name} given twice")
        names.add(device.name.lower())
        circuit.devices.append(device)

    if circuit is None:
        raise NetlistError(f"{path}: no subcircuit")
    if not closed:
        raise NetlistError(f"{path}: subcircuit {circuit.name} not closed")
    if not circuit.devices:
        raise NetlistError(f"{path}: subcircuit {circuit.name} holds no device")
    if circuit.directions and set(circuit.directions) != set(circuit.ports):
        raise NetlistError(f"{path}: pin info does not list the ports")
    return circuit


def kind_text(kind):
    letter, rest, params = kind
    words = [letter.upper()] + [str(item) for item in rest]
    words += [f"{key}={item:g}" if isinstance(item, float) else f"{key}={item}" for key, item in params]
    return " ".join(words)


# Colour refinement over devices and nets

class Graph:
    def __init__(self, circuit):
        self.circuit = circuit
        self.nets = circuit.nets()
        index = {net: number for number, net in enumerate(self.nets)}
        self.terminals = [tuple(index[node] for node in device.nodes) for device in circuit.devices]
        self.incidence = [[] for _ in self.nets]
        for number, (device, terminals) in enumerate(zip(circuit.devices, self.terminals)):
            for position, net in enumerate(terminals):
                role = -1 if device.symmetric else position
                self.incidence[net].append((number, role))

    def first_colours(self, palette):
        ports = {net: position for position, net in enumerate(self.circuit.ports)}
        nets = []
        for net in self.nets:
            if net in ports:
                nets.append(palette(("port", ports[net])))
            elif net == "0":
                nets.append(palette(("ground",)))
            else:
                nets.append(palette(("net",)))
        devices = [palette(("device", device.kind)) for device in self.circuit.devices]
        return devices, nets

    def step(self, palette, devices, nets):
        new_devices = []
        for number, device in enumerate(self.circuit.devices):
            around = [nets[net] for net in self.terminals[number]]
            if device.symmetric:
                around.sort()
            new_devices.append(palette(("d", devices[number], tuple(around))))
        new_nets = []
        for net, links in enumerate(self.incidence):
            around = sorted((devices[number], role) for number, role in links)
            new_nets.append(palette(("n", nets[net], tuple(around))))
        return new_devices, new_nets


class Palette:
    def __init__(self):
        self.colours = {}

    def __call__(self, signature):
        return self.colours.setdefault(signature, len(self.colours))


class Unmatched(Exception):
    def __init__(self, lines):
        super().__init__("\n".join(lines))
        self.lines = lines


def histogram(devices, nets):
    return Counter(devices) + Counter(nets)


def odd_colours(state):
    count_a = histogram(*state[0])
    count_b = histogram(*state[1])
    return {colour for colour in count_a.keys() | count_b.keys() if count_a[colour] != count_b[colour]}


def divergence(graphs, palette, state):
    """Report lines for the first colouring whose counts part."""
    odd = odd_colours(state)
    odd_nets = [[net for net, colour in zip(graph.nets, nets) if colour in odd]
                for graph, (devices, nets) in zip(graphs, state)]

    # a change among internal nets reaches the devices a few steps later
    for _ in range(4):
        if any(colour in odd for side in state for colour in side[0]):
            break
        state = [graph.step(palette, *colours) for graph, colours in zip(graphs, state)]
        odd = odd_colours(state)
    odd_devices = [[device.line for device, colour in zip(graph.circuit.devices, devices) if colour in odd]
                   for graph, (devices, nets) in zip(graphs, state)]

    # lines that read the same on both sides are mostly bystanders of the change
    texts = [{" ".join(device.line.split()) for device in graph.circuit.devices} for graph in graphs]
    changed = [[line for line in side if " ".join(line.split()) not in other]
               for side, other in zip(odd_devices, texts[::-1])]
    if any(changed):
        odd_devices = changed

    lines = []
    for title, nets, devices in zip(("reference", "current"), odd_nets, odd_devices):
        lines.append(f"  {title}, without a counterpart in the other netlist:")
        if 0 < len(nets) <= REPORT_LIMIT:
            lines.append(f"    nets {' '.join(nets)}")
        elif nets:
            lines.append(f"    {len(nets)} nets")
        lines += [f"    {line}" for line in devices[:REPORT_LIMIT]]
        if len(devices) > REPORT_LIMIT:
            lines.append(f"    ... and {len(devices) - REPORT_LIMIT} more devices")
        if not nets and not devices:
            lines.append("    (none)")
    return lines


def refine(graphs, palette, state):
    """Refine both colourings together until stable; fail where their counts part."""
    while True:
        if histogram(*state[0]) != histogram(*state[1]):
            raise Unmatched(divergence(graphs, palette, state))
        classes = len(set(state[0][0]) | set(state[0][1]))
        state = [graph.step(palette, *colours) for graph, colours in zip(graphs, state)]
        if len(set(state[0][0]) | set(state[0][1])) == classes:
            if histogram(*state[0]) != histogram(*state[1]):
                raise Unmatched(divergence(graphs, palette, state))
            return state


def search(graphs, palette, state, budget, depth=0):
    """Individualise one element of the smallest open class on each side and refine."""
    state = refine(graphs, palette, state)
    (devices_a, nets_a), (devices_b, nets_b) = state
    members = Counter(nets_a) + Counter(devices_a)
    open_classes = [colour for colour, size in members.items() if size > 1]
    if not open_classes:
        return state

    colour = min(open_classes, key=lambda item: (members[item], item))
    in_nets = colour in nets_a
    chosen = (nets_a if in_nets else devices_a).index(colour)
    candidates = [number for number, item in enumerate(nets_b if in_nets else devices_b) if item == colour]
    marked = palette(("mark", depth, colour))
    for candidate in candidates:
        budget[0] -= 1
        if budget[0] < 0:
            raise NetlistError(f"no decision after {BRANCH_LIMIT} branches of the net matching")
        trial = [[list(devices_a), list(nets_a)], [list(devices_b), list(nets_b)]]
        slot = 1 if in_nets else 0
        trial[0][slot][chosen] = marked
        trial[1][slot][candidate] = marked
        try:
            return search(graphs, palette, trial, budget, depth + 1)
        except Unmatched:
            continue
    raise Unmatched(["  connections differ in a part that colour refinement cannot tell apart"])


def compare(reference, current):
    """Differences between two parsed subcircuits, names of internal nets and devices aside."""
    differences = []
    if reference.name != current.name:
        differences.append(f"subcircuit {reference.name} became {current.name}")
    if reference.ports != current.ports:
        differences.append(f"ports ({' '.join(reference.ports)}) became ({' '.join(current.ports)})")
        return differences
    if reference.directions != current.directions:
        changed = [f"{port}:{reference.directions.get(port, '-')}->{current.directions.get(port, '-')}"
                   for port in reference.ports
                   if reference.directions.get(port) != current.directions.get(port)]
        differences.append("pin directions differ: " + " ".join(changed))

    kinds_a = Counter(device.kind for device in reference.devices)
    kinds_b = Counter(device.kind for device in current.devices)
    if kinds_a != kinds_b:
        for kind in sorted(kinds_a.keys() | kinds_b.keys(), key=kind_text):
            if kinds_a[kind] != kinds_b[kind]:
                names_a = [device.name for device in reference.devices if device.kind == kind]
                names_b = [device.name for device in current.devices if device.kind == kind]
                differences.append(f"{kind_text(kind)}: {kinds_a[kind]} in the reference "
                                   f"({' '.join(names_a) or 'none'}), {kinds_b[kind]} now "
                                   f"({' '.join(names_b) or 'none'})")
        return differences

    graphs = [Graph(reference), Graph(current)]
    if len(graphs[0].nets) != len(graphs[1].nets):
        differences.append(f"{len(graphs[0].nets)} nets in the reference, {len(graphs[1].nets)} now")
    palette = Palette()
    state = [graph.first_colours(palette) for graph in graphs]
    try:
        final = search(graphs, palette, state, [BRANCH_LIMIT])
    except Unmatched as unmatched:
        differences.append("connections differ:")
        differences += unmatched.lines
        return differences

    differences += check_mapping(graphs, final)
    return differences


def check_mapping(graphs, final):
    """Read the matching off the final colours and check every device against it."""
    (devices_a, nets_a), (devices_b, nets_b) = final
    net_map = {graphs[0].nets[number]: graphs[1].nets[nets_b.index(colour)]
               for number, colour in enumerate(nets_a)}
    problems = []
    if len(set(net_map.values())) != len(net_map):
        problems.append("matching maps two nets onto one")
    for number, colour in enumerate(devices_a):
        device = graphs[0].circuit.devices[number]
        other = graphs[1].circuit.devices[devices_b.index(colour)]
        mapped = [net_map[node] for node in device.nodes]
        nodes = list(other.nodes)
        if device.symmetric:
            mapped.sort()
            nodes.sort()
        if device.kind != other.kind or mapped != nodes:
            problems.append(f"matching failed on {device.line} against {other.line}")
    return problems


def compare_files(reference_path, current_path):
    return compare(parse(reference_path), parse(current_path))


# Every cell against its netlist from before the redraw

REFERENCES = sorted(BEFORE.glob("*.spice"))


def test_references_are_there():
    assert REFERENCES, f"no reference netlists in {BEFORE}"
    for path in REFERENCES:
        assert (CELLS / f"{path.stem}.sch").is_file(), f"{path.stem} has no schematic in cells/"


# Devices resized by design after the redraw, with their new sizes. The comparison applies them to
# the reference, so every other device and every connection still has to match. tx_clkbuf's
# stages grew for the eleven line multiplexers on ck, and tx_mux2's output PMOS grew so that the
# retimed lines' rising and falling edges cross mid-rail together.
RESIZED = {
    "tx_mux2": {"XMP_out": "w=1.68u"},
    "tx_clkbuf": {
        "XMP_p1": "w=10u ng=2", "XMN_p1": "w=5u ng=2", "XMP_n1": "w=10u ng=2", "XMN_n1": "w=5u ng=2",
        "XMP_p1x": "w=2.5u", "XMN_p1x": "w=1.25u", "XMP_n1x": "w=2.5u", "XMN_n1x": "w=1.25u",
        "XMP_p2": "w=40u ng=10", "XMN_p2": "w=20u ng=10", "XMP_n2": "w=40u ng=10", "XMN_n2": "w=20u ng=10",
        "XMP_p2x": "w=10u ng=2", "XMN_p2x": "w=5u ng=2", "XMP_n2x": "w=10u ng=2", "XMN_n2x": "w=5u ng=2",
    },
}


def resized(reference, changes, folder):
    """The reference netlist with the listed devices' parameters replaced."""
    lines, found = [], set()
    for line in Path(reference).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in changes:
            found.add(fields[0])
            for change in changes[fields[0]].split():
                key = change.split("=")[0]
                fields = [change if field.startswith(key + "=") else field for field in fields]
            line = " ".join(fields)
        lines.append(line)
    missing = set(changes) - found
    if missing:
        raise NetlistError(f"resized devices not in {reference}: {sorted(missing)}")
    path = Path(folder) / f"resized_{Path(reference).name}"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reference", REFERENCES, ids=[path.stem for path in REFERENCES])
def test_cell_netlist_is_unchanged(reference, tmp_path):
    current = netlist(CELLS / f"{reference.stem}.sch", tmp_path)
    if reference.stem in RESIZED:
        reference = resized(reference, RESIZED[reference.stem], tmp_path)
    differences = compare_files(reference, current)
    assert not differences, f"{reference.stem} changed:\n" + "\n".join(differences)


# The comparison on small hand-written netlists

BASE = CASES / "base.spice"


@pytest.mark.parametrize("case", ["renamed", "reordered"])
def test_equivalent_netlists_match(case):
    assert compare_files(BASE, CASES / f"{case}.spice") == []
    assert compare_files(CASES / f"{case}.spice", BASE) == []


@pytest.mark.parametrize("case, expected", [
    ("width", "w=2.5e-06"),
    ("moved", "connections differ"),
    ("gate_drain", "connections differ"),
    ("missing", "2 in the reference (XM5 XM6), 1 now (XM5)"),
    ("extra", "2 in the reference (XM3 XM7), 3 now"),
    ("port_order", "ports (a y vdd vss) became (y a vdd vss)"),
])
def test_changed_netlists_fail(case, expected):
    for first, second in ((BASE, CASES / f"{case}.spice"), (CASES / f"{case}.spice", BASE)):
        differences = compare_files(first, second)
        assert differences, case
    assert expected in "\n".join(compare_files(BASE, CASES / f"{case}.spice"))


def test_report_names_the_moved_device():
    text = "\n".join(compare_files(BASE, CASES / "moved.spice"))
    assert "XM6 hold a vss vss" in text
    assert "XM6 mid a vss vss" in text


def test_symmetric_pair_needs_a_branch_and_matches():
    # the internal latch l1/l2 is only told apart by individualising one of its nets
    reference = parse(BASE)
    current = parse(CASES / "renamed.spice")
    graphs = [Graph(reference), Graph(current)]
    palette = Palette()
    state = refine(graphs, palette, [graph.first_colours(palette) for graph in graphs])
    assert len(set(state[0][1])) < len(graphs[0].nets)
    assert compare(reference, current) == []


def test_split_net_is_counted(tmp_path):
    split = tmp_path / "split.spice"
    split.write_text(BASE.read_text().replace("XM7 y mid vss vss", "XM7 y mid2 vss vss"))
    differences = compare_files(BASE, split)
    assert differences[0] == "9 nets in the reference, 10 now"
    assert "XM7 y mid2 vss vss" in "\n".join(differences)


def test_capacitor_terminals_are_interchangeable(tmp_path):
    flipped = tmp_path / "flipped.spice"
    flipped.write_text(BASE.read_text().replace("Cw_mid mid vss 1f", "Cw_mid vss mid 1f"))
    assert compare_files(BASE, flipped) == []


@pytest.mark.parametrize("old, new", [
    ("ng=1 m=1\nXM2", "ng=2 m=1\nXM2"),
    ("l=0.13u ng=1 m=1\nXM2", "l=0.15u ng=1 m=1\nXM2"),
    ("XR1 y pad vss rppd w=1e-6 l=2e-6 m=1 b=0", "XR1 y pad vss rppd w=1e-6 l=2e-6 m=1"),
    ("XR1 y pad vss rppd", "XR1 y pad vss rhigh"),
    ("Cw_pad pad vss 2f", "Cw_pad pad vss 3f"),
    ("XM4 y mid vdd vdd", "XM4 y mid vdd y"),
    ("XM5 mid y hold vss", "XM5 hold y mid vss"),
    ("*.PININFO a:I y:O", "*.PININFO a:I y:B"),
    (".subckt cell ", ".subckt other "),
])
def test_other_single_changes_fail(tmp_path, old, new):
    text = BASE.read_text()
    assert old in text
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace(old, new, 1))
    assert compare_files(BASE, changed)
    assert compare_files(changed, BASE)


def test_resize_changes_only_the_listed_devices(tmp_path):
    path = resized(BASE, {"XM1": "w=9u"}, tmp_path)
    changed = [line for line in path.read_text().splitlines() if "w=9u" in line]
    assert len(changed) == 1 and changed[0].split()[0] == "XM1"
    assert compare_files(BASE, path)
    with pytest.raises(NetlistError):
        resized(BASE, {"XMnone": "w=9u"}, tmp_path)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        compare_files(BASE, CASES / "garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="no such netlist"):
        compare_files(BASE, CASES / "absent.spice")


@pytest.mark.parametrize("text", [
    "",
    "XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n",
    ".subckt cell a b\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n",
    ".subckt cell a b\n.ends\n",
    ".subckt cell a b\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\nXM1 a b vss vss sg13_lv_nmos w=1u\n.ends\n",
    ".subckt cell a b\nXM1 a b vss vss sg13_lv_nmos w= l=0.13u\n.ends\n",
    ".subckt cell a b\nXM1 a b vss vss sg13_lv_nmos w=1u vss\n.ends\n",
    ".subckt cell a b\nC1 a 1f\n.ends\n",
    ".subckt cell a b\nQ1 a b vss npn\n.ends\n",
    ".subckt cell a b\n.param w=1u\nC1 a b 1f\n.ends\n",
    ".subckt cell a b\nC1 a b 1f\n.ends\n.subckt cell2 a\nC1 a vss 1f\n.ends\n",
    ".subckt cell a b\n*.PININFO a:I b:Q\nC1 a b 1f\n.ends\n",
    ".subckt cell a b\n*.PININFO a:I\nC1 a b 1f\n.ends\n",
])
def test_garbled_forms_fail(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError):
        parse(path)


def test_numbers_are_read_with_their_scale():
    assert value("1.5u") == value("1.5e-6") == value("1.5E-6") == 1.5e-6
    assert value("1f") == 1e-15
    assert value("2meg") == 2e6
    assert value("2m") == 2e-3
    assert value("sg13_lv_nmos") == "sg13_lv_nmos"
