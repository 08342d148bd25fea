"""Gate order of a cell: the Euler path with pseudo-edges of "Module Generators from Topological
Descriptions and Graph Theoretic Approach", Sections 4.4 and 4.5, and the shared order."""

from contextlib import contextmanager
from dataclasses import dataclass, field

from ubrik.errors import UbrikError
from ubrik.graph import (BREAK, GraphError, all_pairings, check_coverable, diffusion_graph, gate_label,
                         row_devices, thesis_pairing)
from ubrik.symbolic import Row, SymbolicCell
from ubrik.tracks import intervals, left_edge, metal_length, overlap_depth

EXPANSION_LIMIT = 2_000_000
PAIRINGS = ("thesis", "exact")

# Both searches recurse once per column, so we refuse larger cells by name well before
# Python's recursion limit. The widest kit cell (buf_16) has 44 fingers.
FINGER_LIMIT = 300


class SearchLimitError(UbrikError):
    """A search that would expand more partial paths or orders than its limit allows, or
    take more fingers than FINGER_LIMIT."""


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


@contextmanager
def located(subckt):
    """Put the file and line of the .SUBCKT card in front of a graph or search error."""
    try:
        yield
    except (GraphError, SearchLimitError) as error:
        where = f"{subckt.path}:{subckt.line}: " if subckt.path else ""
        if not where or str(error).startswith(where):
            raise
        raise type(error)(where + str(error)) from error


def _check_fingers(count, search):
    if count > FINGER_LIMIT:
        raise SearchLimitError(f"{search} would place {count} fingers, more than the finger limit "
                               f"(FINGER_LIMIT) of {FINGER_LIMIT}")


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
                label = "" if edge.pseudo else edge.label
                choices.setdefault((edge.pseudo, numbers[edge.other(head)], label), edge)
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
    _check_fingers(len(graph.edges), budget.search)

    if pairing == "thesis":
        result = _row_path(graph, thesis_pairing(graph), budget)
        result.expanded = budget.used
        return result

    # Every pairing tried is charged, because a graph that no pairing joins would otherwise
    # run through all of them, and their number grows faster than exponentially.
    best = None
    for pairs in all_pairings(graph):
        budget.spend()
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
        self.left = sum(self.remaining)
        self.gates = {}           # gate -> fingers left
        self.ends = {}            # diffusion net -> fingers left on it
        self.loops = 0            # MOS capacitor fingers left
        for group in groups:
            count = len(group.units)
            self.gates[group.gate] = self.gates.get(group.gate, 0) + count
            for net in {group.drain, group.source}:
                self.ends[net] = self.ends.get(net, 0) + count
            if group.loop:
                self.loops += count
        self.entries = []
        self.slots = [None]
        self.seen = {}            # net -> slot indices, in order
        self.cover = {}           # remaining counts -> (paths, nets) of what is left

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
        self._count(index, -1)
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
        self._count(index, 1)
        self._forget(right, column + 1)
        if column == 0 or self.entries[-1] is None:
            self.slots[column] = None
            self._forget(left, column)

    def _count(self, index, step):
        group = self.groups[index]
        self.remaining[index] += step
        self.left += step
        self.gates[group.gate] += step
        self.ends[group.drain] += step
        if group.loop:
            self.loops += step
        else:
            self.ends[group.source] += step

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
        tail = self.slots[-1]
        reach = len(self.slots) if tail is not None else len(self.slots) - 1
        spans = []
        for net, places in self.seen.items():
            first, last = places[0], places[-1]
            if self.ends[net] and net != tail and last < reach:
                last = reach
            if last > first:
                spans.append((first, last))
        return spans


def _pairs_bound(nmos, pmos):
    other = pmos.gates
    pairs = sum(min(count, other.get(gate, 0)) for gate, count in nmos.gates.items() if count)
    return pairs + min(nmos.loops, pmos.loops)


def _unpaired_allowed(row, other, entry):
    """True when a finger may take a column whose other row holds no finger of its gate.

    That is only while its own row has more fingers of the gate left than the other row, so a
    gate found in both rows ends up in exactly min(n, p) shared columns and its poly can run
    straight through both rows.
    """
    gate = row.groups[entry[0]].gate
    return row.gates[gate] > other.gates.get(gate, 0)


def _column_allowed(nmos, pmos, entry_n, entry_p):
    if entry_n is not None and entry_p is not None:
        group_n, group_p = nmos.groups[entry_n[0]], pmos.groups[entry_p[0]]
        if not _share_column(group_n, group_p):
            return False
        if group_n.gate == group_p.gate:
            return True
    if entry_n is not None and not _unpaired_allowed(nmos, pmos, entry_n):
        return False
    return entry_p is None or _unpaired_allowed(pmos, nmos, entry_p)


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
    _check_fingers(nmos.left + pmos.left, budget.search)
    best = {"cost": None, "columns": None, "slots": None}
    columns = []
    floor = {}                    # state -> columns it needs at least
    ceiling = {}                  # state -> columns it is known to fit in

    def state():
        return tuple(nmos.remaining), tuple(pmos.remaining), nmos.head(), pmos.head()

    def quick_floor():
        rest_n, rest_p = nmos.left, pmos.left
        return max(rest_n + nmos.breaks_needed(), rest_p + pmos.breaks_needed(),
                   rest_n + rest_p - _pairs_bound(nmos, pmos))

    def fits(room):
        """True when what is left can be placed in room columns or fewer. An order found on
        the way is offered as the best, which narrows the main search at once."""
        if not nmos.left and not pmos.left:
            finish()
            return room >= 0
        key = state()
        if ceiling.get(key, room + 1) <= room:
            return True
        if max(floor.get(key, 0), quick_floor()) > room:
            return False
        for entry_n, entry_p in list(candidates()):
            budget.spend()
            nmos.push(entry_n)
            pmos.push(entry_p)
            columns.append((entry_n, entry_p))
            found = fits(room - 1)
            columns.pop()
            pmos.pop()
            nmos.pop()
            if found:
                ceiling[key] = room
                return True
        floor[key] = room + 1
        return False

    def pruned():
        """True when no completion can beat the best order; each part is worked out only
        when the parts before it tie with the best."""
        if best["cost"] is None:
            return False
        count = len(columns)
        room = best["cost"][0] - count
        if quick_floor() > room or not fits(room):
            return True
        if fits(room - 1):
            return False
        spans_n, spans_p = nmos.spans(), pmos.spans()
        known = (overlap_depth(spans_n) + overlap_depth(spans_p),
                 sum(last - first for first, last in spans_n + spans_p))
        if known != best["cost"][1:3]:
            return known > best["cost"][1:3]
        rest = min(nmos.left, pmos.left)
        aligned = _aligned(nmos, pmos, count) + 2 * rest + 1
        return -aligned >= best["cost"][3]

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
                if _column_allowed(nmos, pmos, entry_n, entry_p):
                    yield entry_n, entry_p
        for entry_n in options_n:
            if _unpaired_allowed(nmos, pmos, entry_n):
                yield entry_n, None
        for entry_p in options_p:
            if _unpaired_allowed(pmos, nmos, entry_p):
                yield None, entry_p
        # A column empty in both rows breaks both diffusions at once. Both heads are empty
        # only at the start or just after such a column, where another one gains nothing.
        if nmos.head() is not None or pmos.head() is not None:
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
    with located(subckt):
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
    """Nets and gate labels of a placed row, with BREAK in the gate place of each diffusion break."""
    path = []
    for index, device in enumerate(row.devices):
        if device is None:
            if path and path[-1] is not BREAK:
                path.append(BREAK)
            continue
        if not path or path[-1] is BREAK:
            path.append(row.slots[index])
        path += [gate_label(device.gate), row.slots[index + 1]]
    if path and path[-1] is BREAK:
        path.pop()
    return path


def row_pseudo_edges(path):
    return [(path[index - 1], path[index + 1]) for index, item in enumerate(path)
            if index % 2 == 1 and item is BREAK]
