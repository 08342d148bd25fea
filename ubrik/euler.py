"""Gate order of a cell: the Euler path with pseudo-edges of "Module Generators from Topological
Descriptions and Graph Theoretic Approach", Sections 4.4 and 4.5, and the shared order."""

from dataclasses import dataclass, field

from ubrik.errors import UbrikError
from ubrik.graph import (PSEUDO_LABEL, GraphError, all_pairings, check_coverable, diffusion_graph,
                         gate_label, row_devices, thesis_pairing)
from ubrik.symbolic import Row, SymbolicCell
from ubrik.tracks import intervals, left_edge, metal_length, overlap_depth

EXPANSION_LIMIT = 2_000_000
PAIRINGS = ("thesis", "exact")


class SearchLimitError(UbrikError):
    """A search expanded more partial paths or orders than its limit allows."""


class Budget:
    """Count of expanded partial paths or orders. Both searches stop on this count rather than
    on time, so a result never depends on the machine."""

    def __init__(self, limit, search, unit):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise UbrikError(f"search limit {limit!r} must be a whole number of at least 1")
        self.limit = limit
        self.search = search
        self.unit = unit
        self.used = 0

    def spend(self):
        self.used += 1
        if self.used > self.limit:
            raise SearchLimitError(f"{self.search} passed the search limit (EXPANSION_LIMIT) of "
                                   f"{self.limit} expanded partial {self.unit}")


def _check_pairing(pairing):
    if pairing not in PAIRINGS:
        raise UbrikError(f"unknown pairing {pairing!r}, expected thesis or exact")


def _bound_spans(slots, head, open_nets):
    """Spans that can only grow: repeated nets, and open nets stretched one slot past the head."""
    spans = dict(intervals(slots))
    for net in open_nets:
        first = slots.index(net)
        spans[net] = (first, max(spans.get(net, (first, first))[1], head + 1))
    return list(spans.values())


# single row

@dataclass
class RowPath:
    graph: object                 # DiffusionGraph with the pseudo-edges added
    pseudo_edges: list            # net pairs
    edges: list                   # Edge per column, in path order
    nets: list                    # one more than edges
    tracks: list
    metal_length: int
    expanded: int = 0

    @property
    def gaps(self):
        return sum(edge.pseudo for edge in self.edges)

    @property
    def cost(self):
        return (self.gaps, len(self.tracks), self.metal_length)

    def labels(self):
        path = [self.nets[0]]
        for edge, net in zip(self.edges, self.nets[1:]):
            path += [edge.label, net]
        return path

    def numbered(self):
        numbers = self.graph.numbers
        return [numbers[item] if index % 2 == 0 else item for index, item in enumerate(self.labels())]


def _search_path(graph, budget, bound=None):
    """Best Euler path of a coverable graph, or None when nothing beats bound (tracks, metal)."""
    numbers = graph.numbers
    incident = {net: [] for net in numbers}
    for edge in graph.edges:
        incident[edge.left].append(edge)
        if not edge.loop:
            incident[edge.right].append(edge)
    remaining = graph.degrees()
    used = [False] * len(graph.edges)

    odd = graph.odd()
    # A path read backwards costs the same, so start only from the lower odd net.
    starts = [min(odd, key=numbers.get)] if odd else graph.nets

    # Ties keep the first path found, and choices are tried in a fixed order, so the
    # result is the same on every run.
    best = {"cost": bound, "edges": None, "nets": None}
    edges, nets = [], []

    def lower_bound():
        head = len(nets) - 1
        open_nets = [net for net in set(nets) if remaining[net] and net != nets[-1]]
        spans = _bound_spans(nets, head, open_nets)
        return (overlap_depth(spans), sum(last - first for first, last in spans))

    def extend():
        if len(edges) == len(graph.edges):
            cost = (len(left_edge(nets)), metal_length(nets))
            if best["cost"] is None or cost < best["cost"]:
                best.update(cost=cost, edges=list(edges), nets=list(nets))
            return
        if best["cost"] is not None and lower_bound() >= best["cost"]:
            return

        head = nets[-1]
        choices = {}
        for edge in incident[head]:
            if not used[edge.index]:
                choices.setdefault((edge.pseudo, numbers[edge.other(head)], edge.label), edge)
        for key in sorted(choices):
            edge = choices[key]
            budget.spend()
            used[edge.index] = True
            remaining[edge.left] -= 1
            remaining[edge.right] -= 1
            edges.append(edge)
            nets.append(edge.other(head))
            extend()
            nets.pop()
            edges.pop()
            remaining[edge.left] += 1
            remaining[edge.right] += 1
            used[edge.index] = False

    for start in starts:
        nets.append(start)
        extend()
        nets.pop()
    if best["edges"] is None:
        return None
    return best


def _row_path(graph, pairs, budget, bound=None):
    joined = graph.with_pseudo_edges(pairs)
    check_coverable(joined)
    found = _search_path(joined, budget, bound)
    if found is None:
        return None
    return RowPath(joined, list(pairs), found["edges"], found["nets"], left_edge(found["nets"]),
                   metal_length(found["nets"]))


def euler_path(graph, pairing="thesis", limit=EXPANSION_LIMIT):
    """Best Euler path of one row: fewest gaps, then fewest tracks, then least metal."""
    _check_pairing(pairing)
    budget = Budget(limit, f"Euler path search of the {graph.polarity} row", "paths")
    if not graph.edges:
        raise GraphError(f"{graph.polarity} row has no transistors")

    if pairing == "thesis":
        result = _row_path(graph, thesis_pairing(graph), budget)
        result.expanded = budget.used
        return result

    best = None
    for pairs in all_pairings(graph):
        joined = graph.with_pseudo_edges(pairs)
        if len(joined.components()) > 1:
            continue
        result = _row_path(graph, pairs, budget, best.cost[1:] if best else None)
        if result is not None:
            best = result
    if best is None:
        raise GraphError(f"{graph.polarity} row: no choice of pseudo-edges joins the diffusion graph into one piece")
    best.expanded = budget.used
    return best


# shared rows

@dataclass
class _Group:
    """Interchangeable fingers of one row: same gate, same two diffusion nets."""
    gate: str
    drain: str
    source: str
    units: list = field(default_factory=list)     # Device per finger, card order

    @property
    def loop(self):
        return self.drain == self.source

    @property
    def sides(self):
        if self.loop:
            return [(self.drain, self.source)]
        return [(self.drain, self.source), (self.source, self.drain)]


def _groups(devices):
    groups = {}
    for device in devices:
        key = (device.gate, frozenset((device.drain, device.source)))
        group = groups.setdefault(key, _Group(device.gate, device.drain, device.source))
        group.units += [device] * (device.m * device.ng)
    return list(groups.values())


def _share_column(one, other):
    # Two MOS capacitors may split one poly column, which packs a decap pair into one column.
    return one.gate == other.gate or (one.loop and other.loop)


@dataclass
class Placement:
    columns: list                 # (nmos entry, pmos entry), entry = (group, left, right) or None
    slots: dict                   # polarity -> slot nets
    cost: tuple                   # (columns, tracks, metal length, -aligned slots)
    expanded: int = 0


class _RowState:
    def __init__(self, groups):
        self.groups = groups
        self.remaining = [len(group.units) for group in groups]
        self.entries = []
        self.slots = [None]
        self.seen = {}            # net -> slot indices, in order
        self.cover = {}           # remaining counts -> (paths, nets) of what is left

    @property
    def left(self):
        return sum(self.remaining)

    def head(self):
        if self.entries and self.entries[-1] is not None:
            return self.slots[-1]
        return None

    def options(self):
        head = self.head()
        found = []
        for index, group in enumerate(self.groups):
            if not self.remaining[index]:
                continue
            for left, right in group.sides:
                if head is None or left == head:
                    found.append((index, left, right))
        return found

    def push(self, entry):
        column = len(self.entries)
        self.entries.append(entry)
        if entry is None:
            self.slots.append(None)
            return
        index, left, right = entry
        self.remaining[index] -= 1
        if self.slots[column] is None:
            self.slots[column] = left
            self.seen.setdefault(left, []).append(column)
        self.slots.append(right)
        self.seen.setdefault(right, []).append(column + 1)

    def pop(self):
        entry = self.entries.pop()
        column = len(self.entries)
        self.slots.pop()
        if entry is None:
            return
        index, left, right = entry
        self.remaining[index] += 1
        self._forget(right, column + 1)
        if column == 0 or self.entries[-1] is None:
            self.slots[column] = None
            self._forget(left, column)

    def _forget(self, net, slot):
        places = self.seen[net]
        places.remove(slot)
        if not places:
            del self.seen[net]

    def breaks_needed(self):
        """Least number of further diffusion breaks, from the paths that cover what is left."""
        key = tuple(self.remaining)
        if key not in self.cover:
            self.cover[key] = self._cover()
        paths, nets = self.cover[key]
        if not paths:
            return 0
        head = self.head()
        return paths if head is not None and head not in nets else paths - 1

    def _cover(self):
        parent = {}

        def root(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        degree = {}
        for index, group in enumerate(self.groups):
            count = self.remaining[index]
            if not count:
                continue
            parent[root(group.drain)] = root(group.source)
            degree[group.drain] = degree.get(group.drain, 0) + count
            degree[group.source] = degree.get(group.source, 0) + count
        odd = {}
        for net, value in degree.items():
            odd[root(net)] = odd.get(root(net), 0) + value % 2
        return sum(max(1, count // 2) for count in odd.values()), frozenset(degree)

    def spans(self):
        """Spans of nets that are already sure to need metal, as far as they are known."""
        # The next device of this row can take the last slot only when it is still empty.
        reach = len(self.slots) if self.slots[-1] is not None else len(self.slots) - 1
        open_nets = set()
        for index, group in enumerate(self.groups):
            if self.remaining[index]:
                open_nets.update((group.drain, group.source))
        spans = []
        for net, places in self.seen.items():
            last = places[-1]
            if net in open_nets and net != self.slots[-1]:
                last = max(last, reach)
            if last > places[0]:
                spans.append((places[0], last))
        return spans


def _pairs_bound(nmos, pmos):
    counts = {}
    loops = [0, 0]
    for side, row in enumerate((nmos, pmos)):
        for index, group in enumerate(row.groups):
            count = row.remaining[index]
            if count:
                counts.setdefault(group.gate, [0, 0])[side] += count
                if group.loop:
                    loops[side] += count
    return sum(min(pair) for pair in counts.values()) + min(loops)


def _aligned(nmos, pmos, upto):
    return sum(1 for index in range(upto)
               if nmos.slots[index] is not None and nmos.slots[index] == pmos.slots[index])


def shared_order(nmos_devices, pmos_devices, limit=EXPANSION_LIMIT, name="cell"):
    """Best common column order: fewest columns, tracks, metal, then most aligned slots."""
    budget = Budget(limit, f"shared column order search of {name}", "orders")
    nmos = _RowState(_groups(nmos_devices))
    pmos = _RowState(_groups(pmos_devices))
    if not nmos.left or not pmos.left:
        raise GraphError(f"{name}: the shared search needs transistors in both rows")
    best = {"cost": None, "columns": None, "slots": None}
    columns = []

    def pruned():
        """True when no completion can beat the best order; each part is worked out only
        when the parts before it tie with the best."""
        if best["cost"] is None:
            return False
        count = len(columns)
        rest_n, rest_p = nmos.left, pmos.left
        width = count + max(rest_n, rest_p, rest_n + rest_p - _pairs_bound(nmos, pmos))
        if width > best["cost"][0]:
            return True
        width = max(width, count + rest_n + nmos.breaks_needed(), count + rest_p + pmos.breaks_needed())
        if width != best["cost"][0]:
            return width > best["cost"][0]
        spans_n, spans_p = nmos.spans(), pmos.spans()
        tracks = overlap_depth(spans_n) + overlap_depth(spans_p)
        metal = sum(last - first for first, last in spans_n + spans_p)
        aligned = _aligned(nmos, pmos, count) + min(2 * rest_n, 2 * rest_p) + 1
        return (width, tracks, metal, -aligned) >= best["cost"]

    def finish():
        tracks = len(left_edge(nmos.slots)) + len(left_edge(pmos.slots))
        metal = metal_length(nmos.slots) + metal_length(pmos.slots)
        cost = (len(columns), tracks, metal, -_aligned(nmos, pmos, len(nmos.slots)))
        if best["cost"] is None or cost < best["cost"]:
            best.update(cost=cost, columns=list(columns),
                        slots={"nmos": list(nmos.slots), "pmos": list(pmos.slots)})

    def candidates():
        options_n, options_p = nmos.options(), pmos.options()
        for entry_n in options_n:
            for entry_p in options_p:
                if _share_column(nmos.groups[entry_n[0]], pmos.groups[entry_p[0]]):
                    yield entry_n, entry_p
        for entry_n in options_n:
            yield entry_n, None
        for entry_p in options_p:
            yield None, entry_p
        # A column empty in both rows breaks both diffusions at once.
        if columns and columns[-1] != (None, None):
            yield None, None

    def extend():
        if not nmos.left and not pmos.left:
            finish()
            return
        if pruned():
            return
        for entry_n, entry_p in list(candidates()):
            budget.spend()
            nmos.push(entry_n)
            pmos.push(entry_p)
            columns.append((entry_n, entry_p))
            extend()
            columns.pop()
            pmos.pop()
            nmos.pop()

    extend()
    resolved = []
    for entry_n, entry_p in best["columns"]:
        resolved.append((_resolve(nmos.groups, entry_n), _resolve(pmos.groups, entry_p)))
    return Placement(resolved, best["slots"], best["cost"], budget.used)


def _resolve(groups, entry):
    return None if entry is None else (groups[entry[0]], entry[1], entry[2])


# rows and cells

def count_gaps(devices):
    """Diffusion breaks: runs of empty columns with a device of the row on both sides."""
    placed = [index for index, device in enumerate(devices) if device is not None]
    if not placed:
        return 0
    inner = devices[placed[0]:placed[-1] + 1]
    return sum(1 for index in range(1, len(inner)) if inner[index] is None and inner[index - 1] is not None)


def make_row(polarity, devices, slots):
    return Row(polarity=polarity, devices=devices, slots=slots, gaps=count_gaps(devices),
               tracks=left_edge(slots), metal_length=metal_length(slots))


def empty_row(polarity, columns):
    return Row(polarity=polarity, devices=[None] * columns, slots=[None] * (columns + 1))


def _rows_from_placement(placement):
    taken = {}
    devices = {"nmos": [], "pmos": []}
    for column in placement.columns:
        for polarity, entry in zip(("nmos", "pmos"), column):
            if entry is None:
                devices[polarity].append(None)
                continue
            group = entry[0]
            used = taken.get(id(group), 0)
            taken[id(group)] = used + 1
            devices[polarity].append(group.units[used])
    return {polarity: make_row(polarity, devices[polarity], placement.slots[polarity])
            for polarity in ("nmos", "pmos")}


def _rows_from_path(path):
    polarity = path.graph.polarity
    other = "pmos" if polarity == "nmos" else "nmos"
    devices = [None if edge.pseudo else edge.device for edge in path.edges]
    return {polarity: make_row(polarity, devices, list(path.nets)),
            other: empty_row(other, len(devices))}


def place(subckt, pairing="thesis", limit=EXPANSION_LIMIT):
    """Symbolic cell of a subcircuit: the shared order when both rows hold transistors, else
    the single-row Euler path with the chosen pairing."""
    _check_pairing(pairing)
    nmos = row_devices(subckt.devices, "nmos")
    pmos = row_devices(subckt.devices, "pmos")
    if not nmos and not pmos:
        raise GraphError(f"{subckt.name}: no MOS transistors to place")

    if nmos and pmos:
        rows = _rows_from_placement(shared_order(nmos, pmos, limit, subckt.name))
    else:
        polarity = "nmos" if nmos else "pmos"
        rows = _rows_from_path(euler_path(diffusion_graph(subckt.devices, polarity), pairing, limit))
    return SymbolicCell(name=subckt.name, rows=rows, ports=list(subckt.ports), pininfo=dict(subckt.pininfo))


# paths read back from rows

def row_path(row):
    """Nets and gate labels of a placed row, with one pseudo-edge label per diffusion break."""
    path = []
    for index, device in enumerate(row.devices):
        if device is None:
            if path and path[-1] != PSEUDO_LABEL:
                path.append(PSEUDO_LABEL)
            continue
        if not path or path[-1] == PSEUDO_LABEL:
            path.append(row.slots[index])
        path += [gate_label(device.gate), row.slots[index + 1]]
    if path and path[-1] == PSEUDO_LABEL:
        path.pop()
    return path


def row_pseudo_edges(path):
    return [(path[index - 1], path[index + 1]) for index, item in enumerate(path)
            if index % 2 == 1 and item == PSEUDO_LABEL]
