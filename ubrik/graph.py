"""Diffusion graphs of a device row and their pseudo-edges, after "Module Generators from
Topological Descriptions and Graph Theoretic Approach", Sections 4.2 to 4.5."""

from dataclasses import dataclass
from itertools import combinations

from ubrik.errors import UbrikError

POLARITIES = ("nmos", "pmos")


class _Break:
    """Label of a pseudo-edge, which is a diffusion break rather than a transistor."""

    __slots__ = ()

    def __repr__(self):
        return "BREAK"

    # Copies and pickles must come back as the one BREAK, or "is" tests would miss them.
    def __reduce__(self):
        return "BREAK"


# One object for every break, compared with "is". It is kept apart from strings because
# the kit names nets X, so any string we chose could also be a gate label.
BREAK = _Break()

# A break as printed. The CDL reader takes a word holding "=" for a parameter, so no net
# or gate label can read the same.
BREAK_TEXT = "=gap="


class GraphError(UbrikError):
    """A row whose diffusion graph can't be built or covered."""


@dataclass(frozen=True)
class Edge:
    """One transistor finger between two diffusion nets, or a pseudo-edge when device is None."""
    index: int
    left: str
    right: str
    gate: str = None
    device: object = None
    finger: int = 0

    @property
    def pseudo(self):
        return self.device is None

    @property
    def label(self):
        return BREAK if self.pseudo else gate_label(self.gate)

    @property
    def loop(self):
        return self.left == self.right

    def other(self, net):
        return self.right if net == self.left else self.left


def gate_label(net):
    return f"G{net}" if net.isdigit() else net


@dataclass
class DiffusionGraph:
    polarity: str
    edges: list
    numbers: dict        # net -> number in order of first appearance (Step 1)

    @property
    def nets(self):
        return sorted(self.numbers, key=self.numbers.get)

    def degrees(self):
        degree = dict.fromkeys(self.nets, 0)
        for edge in self.edges:
            degree[edge.left] += 1
            degree[edge.right] += 1
        return degree

    def odd(self):
        return [net for net, degree in self.degrees().items() if degree % 2]

    def adjacency(self):
        """Step 1 list of the thesis: per net number, the (from, label, to) triples of its edges."""
        table = {number: [] for number in self.numbers.values()}
        for edge in self.edges:
            left, right = self.numbers[edge.left], self.numbers[edge.right]
            table[left].append((left, edge.label, right))
            if not edge.loop:
                table[right].append((right, edge.label, left))
        return table

    def components(self):
        parent = {net: net for net in self.nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for edge in self.edges:
            parent[root(edge.left)] = root(edge.right)
        groups = {}
        for net in self.nets:
            groups.setdefault(root(net), []).append(net)
        return list(groups.values())

    def with_pseudo_edges(self, pairs):
        edges = list(self.edges)
        for left, right in pairs:
            if left not in self.numbers or right not in self.numbers:
                raise GraphError(f"{self.polarity} row: pseudo-edge {left}-{right} joins a net outside the graph")
            edges.append(Edge(len(edges), left, right))
        return DiffusionGraph(self.polarity, edges, dict(self.numbers))


def row_devices(devices, polarity):
    if polarity not in POLARITIES:
        raise GraphError(f"unknown row polarity {polarity!r}, expected nmos or pmos")
    chosen = [device for device in devices if device.polarity == polarity]
    for device in chosen:
        if len(device.terminals) != 4 or not all(device.terminals):
            raise GraphError(f"{device.name}: a MOS needs drain, gate, source and bulk nets")
        if device.m < 1 or device.ng < 1:
            raise GraphError(f"{device.name}: m={device.m} and ng={device.ng} must both be at least 1")
    return chosen


def diffusion_graph(devices, polarity):
    """Graph of one polarity: nets numbered by first appearance, card order, drain before source."""
    numbers = {}
    edges = []
    for device in row_devices(devices, polarity):
        for net in (device.drain, device.source):
            numbers.setdefault(net, len(numbers) + 1)
        for finger in range(device.m * device.ng):
            edges.append(Edge(len(edges), device.drain, device.source, device.gate, device, finger))
    return DiffusionGraph(polarity, edges, numbers)


# pseudo-edges

def thesis_pairing(graph):
    """Join the two odd nets with the most edges, ties to the later number, until two are left."""
    degree = graph.degrees()
    odd = graph.odd()
    pairs = []
    while len(odd) > 2:
        odd.sort(key=lambda net: (-degree[net], -graph.numbers[net]))
        first, second = odd[0], odd[1]
        pairs.append(tuple(sorted((first, second), key=graph.numbers.get)))
        odd = odd[2:]
    return pairs


def all_pairings(graph):
    """Every set of k/2 - 1 pseudo-edges that leaves two of the k odd nets as path ends."""
    odd = graph.odd()
    if len(odd) <= 2:
        yield []
        return
    for ends in combinations(odd, 2):
        rest = [net for net in odd if net not in ends]
        yield from _matchings(rest)


def _matchings(nets):
    if not nets:
        yield []
        return
    first = nets[0]
    for position in range(1, len(nets)):
        rest = nets[1:position] + nets[position + 1:]
        for tail in _matchings(rest):
            yield [(first, nets[position])] + tail


def check_coverable(graph):
    """Raise unless the graph is one piece with at most two odd nets, so one Euler path covers it."""
    if not graph.edges:
        raise GraphError(f"{graph.polarity} row has no transistors")
    pieces = graph.components()
    if len(pieces) > 1:
        listing = ", ".join("{" + " ".join(str(graph.numbers[net]) for net in piece) + "}" for piece in pieces)
        raise GraphError(f"{graph.polarity} row: with its pseudo-edges the diffusion graph still falls into "
                         f"{len(pieces)} unconnected parts ({listing}), so no single path covers it")
    odd = graph.odd()
    if len(odd) > 2:
        raise GraphError(f"{graph.polarity} row: {len(odd)} odd nets are left after the pseudo-edges")
