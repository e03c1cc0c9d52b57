"""Storage node coupling in an extracted netlist."""

from dataclasses import dataclass, field

from tools import spicenet

# storage node pairs of the core, positive side first
PAIRS = (("a2p", "a2n"), ("a3p", "a3n"))

# Differential nets are compared crosswise: a2p against o1p is matched by a2n against o1n.
# A common line such as vcm2 is compared with itself.
MIRRORS = (
    ("topp", "topn"),
    ("o1p", "o1n"),
    ("o2p", "o2n"),
    ("xscin_botp", "xscin_botn"),
    ("xlatch_xa", "xlatch_xb"),
    ("xlatch_la", "xlatch_lb"),
    ("xlatch_sa", "xlatch_sb"),
    ("xlatch_pa", "xlatch_pb"),
)

GROUND = "vss"


def wiring(text, cell="core"):
    """Return {(net, net): farads} of the Cw capacitors in a subcircuit, summed over
    repeats, with each pair of nets in sorted order."""
    cells = spicenet.subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    wires = {}
    for line in cells[cell].lines:
        words = line.split()
        if not words[0].lower().startswith("cw"):
            continue
        if len(words) < 4:
            raise ValueError(f"cannot read the capacitor '{line}'")
        first, second = words[1].lower(), words[2].lower()
        value = spicenet.number(words[3], line)
        if value < 0:
            raise ValueError(f"negative capacitance in '{line}'")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        wires[key] = wires.get(key, 0.0) + value
    if not wires:
        raise ValueError(f"subcircuit {cell} holds no Cw capacitor")
    return wires


def neighbours(wires, node):
    """Return {net: farads} of every net that couples to node."""
    found = {}
    for (first, second), value in wires.items():
        if first == node:
            found[second] = value
        elif second == node:
            found[first] = value
    return found


@dataclass
class Row:
    net: str
    mirror: str
    positive_ff: float
    negative_ff: float

    @property
    def difference_ff(self):
        return abs(self.positive_ff - self.negative_ff)


@dataclass
class Pair:
    positive: str
    negative: str
    rows: list = field(default_factory=list)
    ground: Row = None

    def worst(self):
        """Return the row of the largest difference over the lines, ground left out."""
        return max(self.rows, key=lambda row: row.difference_ff, default=None)


def mirror_map(mirrors):
    mapped = {}
    for positive, negative in mirrors:
        mapped[positive] = negative
        mapped[negative] = positive
    return mapped


def pair_coupling(wires, positive, negative, mirrors=MIRRORS, ground=GROUND):
    """Return the Pair of one storage node pair: for every net X that either node sees,
    the positive node's coupling to X and the negative node's to the mirror of X."""
    mirrored = mirror_map(mirrors)
    if positive in mirrored or negative in mirrored:
        raise ValueError(f"storage node {positive} or {negative} is listed as a mirrored net")
    to_positive = neighbours(wires, positive)
    to_negative = neighbours(wires, negative)
    for node, seen in ((positive, to_positive), (negative, to_negative)):
        if not seen:
            raise ValueError(f"no wiring capacitance on storage node {node}")
    nets = (set(to_positive) | {mirrored.get(net, net) for net in to_negative})
    nets -= {positive, negative}
    pair = Pair(positive, negative)
    for net in sorted(nets):
        mirror = mirrored.get(net, net)
        row = Row(net, mirror, to_positive.get(net, 0.0) * 1e15, to_negative.get(mirror, 0.0) * 1e15)
        if net == ground:
            pair.ground = row
        else:
            pair.rows.append(row)
    if pair.ground is None:
        pair.ground = Row(ground, ground, 0.0, 0.0)
    return pair


def measure(text, pairs=PAIRS, mirrors=MIRRORS, ground=GROUND, cell="core"):
    """Return a Pair for each storage node pair of an extracted netlist's text."""
    wires = wiring(text, cell)
    return [pair_coupling(wires, positive, negative, mirrors, ground)
            for positive, negative in pairs]


def worst(pairs):
    """Return (pair, row) of the largest difference over every pair's lines."""
    found = [(pair, pair.worst()) for pair in pairs if pair.rows]
    if not found:
        raise ValueError("no storage node couples to any line")
    return max(found, key=lambda item: item[1].difference_ff)
