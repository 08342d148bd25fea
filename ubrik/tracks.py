"""Metal tracks of a device row: the thesis steps of "Module Generators from Topological
Descriptions and Graph Theoretic Approach", Sections 4.6.1 and 4.6.2, and the
left-edge optimum beside them."""

from dataclasses import dataclass

from ubrik.errors import UbrikError
from ubrik.graph import BREAK


class TrackError(UbrikError):
    """A path or slot list that tracks can't be assigned on."""


def _check_slots(slots):
    if slots is None:
        raise TrackError("no slot list given")
    for slot in slots:
        if slot is not None and (not isinstance(slot, str) or not slot):
            raise TrackError(f"slot {slot!r} is not a net name")


def intervals(slots):
    """First and last slot of every net found in more than one slot, ordered by first slot."""
    _check_slots(slots)
    first, last = {}, {}
    for index, net in enumerate(slots):
        if net is None:
            continue
        first.setdefault(net, index)
        last[net] = index
    spans = {net: (first[net], last[net]) for net in first if last[net] > first[net]}
    return dict(sorted(spans.items(), key=lambda item: item[1]))


def metal_length(slots):
    return sum(last - first for first, last in intervals(slots).values())


def conflict(one, other):
    return one[0] <= other[1] and other[0] <= one[1]


def left_edge(slots):
    """Pack the net intervals onto as few tracks as the deepest overlap needs."""
    tracks = []
    ends = []
    for net, (first, last) in intervals(slots).items():
        for index, end in enumerate(ends):
            if end < first:
                tracks[index].append(net)
                ends[index] = last
                break
        else:
            tracks.append([net])
            ends.append(last)
    return tracks


def overlap_depth(spans):
    """Most intervals that share one slot; equals the left-edge track count."""
    # Spans are closed, so one that ends in the slot where another starts still overlaps it.
    ends = sorted(last for _, last in spans)
    depth = deepest = closed = 0
    for first in sorted(first for first, _ in spans):
        while ends[closed] < first:
            closed += 1
            depth -= 1
        depth += 1
        if depth > deepest:
            deepest = depth
    return deepest


# thesis steps, Section 4.6.1

def _check_path(path):
    if not path:
        raise TrackError("empty path")
    if len(path) % 2 == 0:
        raise TrackError(f"a path alternates nets and gates, so it has an odd length, not {len(path)}")
    for index, item in enumerate(path):
        if item is BREAK:
            if index % 2 == 0:
                raise TrackError(f"path item {index} is a diffusion break where a net belongs")
            continue
        if not isinstance(item, (str, int)) or isinstance(item, bool) or item == "":
            raise TrackError(f"path item {item!r} is neither a net nor a gate label")


def step1_drop_gates(path):
    """Keep the nets of a path written as net, gate, net, gate, ..., net."""
    _check_path(path)
    return list(path[0::2])


def step2_distinct_nodes(nodes):
    """Nets seen more than once, in order of first appearance (the thesis's track_info)."""
    seen = {}
    for node in nodes:
        seen[node] = seen.get(node, 0) + 1
    return [node for node, count in seen.items() if count > 1]


def step3_node_track_list(nodes, distinct):
    """For each repeated net, the run of the path from its first to its last appearance."""
    runs = []
    for node in distinct:
        first = nodes.index(node)
        last = len(nodes) - 1 - nodes[::-1].index(node)
        runs.append(nodes[first:last + 1])
    return runs


def step4_no_conflict(runs):
    """Pairs (n, i) where net n doesn't appear in the run of net i, each pair once.

    The test runs one way only, as in the thesis, so a run nested inside another one
    without touching its net is taken as free of conflict.
    """
    pairs = []
    for run in runs:
        for other in runs:
            if other is run or run[0] in other:
                continue
            if (other[0], run[0]) not in pairs:
                pairs.append((run[0], other[0]))
    return pairs


def flatten(pairs):
    return list(dict.fromkeys(node for pair in pairs for node in pair))


def step5_grow_track(flattened, pairs):
    """One track: the first net, then every later net that is free of all nets taken so far."""
    free = set(pairs) | {(second, first) for first, second in pairs}
    track = [flattened[0]]
    for node in flattened[1:]:
        if all((member, node) in free for member in track):
            track.append(node)
    return track


def step6_repeat(flattened, pairs):
    tracks = []
    left = list(flattened)
    while left:
        track = step5_grow_track(left, pairs)
        tracks.append(track)
        left = [node for node in left if node not in track]
    return tracks


@dataclass
class ThesisTracks:
    nodes: list
    distinct: list
    runs: list
    pairs: list
    flattened: list
    tracks: list

    @property
    def count(self):
        # repeated nets that are free of no other net take a track each
        alone = [node for node in self.distinct if node not in self.flattened]
        return len(self.tracks) + len(alone)


def thesis_tracks(path):
    nodes = step1_drop_gates(path)
    distinct = step2_distinct_nodes(nodes)
    runs = step3_node_track_list(nodes, distinct)
    pairs = step4_no_conflict(runs)
    flattened = flatten(pairs)
    tracks = step6_repeat(flattened, pairs) if flattened else []
    return ThesisTracks(nodes, distinct, runs, pairs, flattened, tracks)


@dataclass
class TrackReport:
    tracks: list          # left-edge packing
    thesis: ThesisTracks
    metal_length: int

    @property
    def count(self):
        return len(self.tracks)

    @property
    def differs(self):
        return self.thesis.count != self.count


def path_slots(path):
    """Slots of a path: a pseudo-edge stands for a gap column, so every net keeps its own slot."""
    return [str(node) for node in step1_drop_gates(path)]


def assign(path):
    slots = path_slots(path)
    return TrackReport(left_edge(slots), thesis_tracks(path), metal_length(slots))
