from collections import Counter
from functools import lru_cache
from itertools import permutations
from pathlib import Path

import pytest

from ubrik.errors import UbrikError
from ubrik.euler import (FINGER_LIMIT, SearchLimitError, count_gaps, euler_path, place, row_path,
                         row_pseudo_edges, shared_order)
from ubrik.graph import BREAK, GraphError, all_pairings, diffusion_graph
from ubrik.netlist import Device, Subckt, read_subckt

ROOT = Path(__file__).resolve().parent
THESIS = ROOT / "fixtures" / "thesis_4_4.cdl"
CASES = ROOT / "cases" / "graph"

# Euler path printed in Section 4.4 of the thesis, in renumbered nodes. The thesis writes its
# pseudo-edge as X, which is a real net name in the kit, so we read it as BREAK.
PRINTED_PATH = [BREAK if item == "X" else item
                for item in "4 G4 3 G3 1 G4 2 G3 8 X 3 G8 2 G4 8 G8 7 G7 5 G7 3 G3 4 G3 6 G4 7".split()]


def mos(name, drain, gate, source, polarity="nmos", m=1, ng=1):
    bulk = "VSS" if polarity == "nmos" else "VDD"
    return Device(name, "mos", f"sg13_lv_{polarity}", (drain, gate, source, bulk), 1e-6, 0.13e-6, m, ng)


def thesis_graph(reverse=False):
    devices = read_subckt(THESIS).devices
    return diffusion_graph(devices[::-1] if reverse else devices, "nmos")


# independent cost and brute force

def slot_cost(slots):
    spans = {}
    for index, net in enumerate(slots):
        if net is not None:
            spans.setdefault(net, [index, index])[1] = index
    spans = [span for span in spans.values() if span[1] > span[0]]
    depth = max((sum(first <= index <= last for first, last in spans) for index in range(len(slots))), default=0)
    return depth, sum(last - first for first, last in spans)


def all_euler_costs(graph):
    costs = set()

    def walk(nets, used):
        if len(used) == len(graph.edges):
            costs.add(slot_cost(nets))
            return
        for edge in graph.edges:
            if edge.index not in used and nets[-1] in (edge.left, edge.right):
                walk(nets + [edge.other(nets[-1])], used | {edge.index})

    for start in graph.nets:
        walk([start], frozenset())
    return costs


def gates_aligned(nmos, pmos, columns, used_n=None, used_p=None):
    """Every gate found in both rows holds exactly min(n, p) columns in both, or still can
    when the devices used so far are given."""
    shared = Counter(nmos[entry_n[0]].gate for entry_n, entry_p in columns
                     if entry_n and entry_p and nmos[entry_n[0]].gate == pmos[entry_p[0]].gate)
    count_n = Counter(device.gate for device in nmos)
    count_p = Counter(device.gate for device in pmos)
    if used_n is None:
        return all(shared[gate] == min(count_n[gate], count_p[gate]) for gate in count_n)
    left_n = Counter(device.gate for index, device in enumerate(nmos) if index not in used_n)
    left_p = Counter(device.gate for index, device in enumerate(pmos) if index not in used_p)
    return all(shared[gate] + min(left_n[gate], left_p[gate]) >= min(count_n[gate], count_p[gate])
               for gate in count_n)


@lru_cache
def all_order_costs(nmos, pmos):
    """Cost of every legal column order with the fewest columns seen so far or fewer."""
    units = {"nmos": nmos, "pmos": pmos}
    costs = set()
    fewest = [2 * (len(nmos) + len(pmos))]

    def sides(device):
        # a list, not a set, so that the walk and the orders it keeps don't follow the hash seed
        return list(dict.fromkeys([(device.drain, device.source), (device.source, device.drain)]))

    def options(row, used, slots, last):
        found = [None]
        for index, device in enumerate(units[row]):
            if index not in used:
                for left, right in sides(device):
                    if last is None or slots[-1] == left:
                        found.append((index, left, right))
        return found

    def walk(state, columns):
        if all(len(state[row][0]) == len(units[row]) for row in units):
            if columns and columns[-1] != (None, None) and gates_aligned(nmos, pmos, columns):
                slots = {row: state[row][1] for row in units}
                aligned = sum(1 for one, other in zip(slots["nmos"], slots["pmos"]) if one is not None and one == other)
                tracks_n, metal_n = slot_cost(slots["nmos"])
                tracks_p, metal_p = slot_cost(slots["pmos"])
                costs.add((len(columns), tracks_n + tracks_p, metal_n + metal_p, -aligned))
                fewest[0] = min(fewest[0], len(columns))
            return
        if len(columns) >= fewest[0]:
            return
        if not gates_aligned(nmos, pmos, columns, state["nmos"][0], state["pmos"][0]):
            return
        choices = {row: options(row, *state[row]) for row in units}
        for entry_n in choices["nmos"]:
            for entry_p in choices["pmos"]:
                if entry_n is None and entry_p is None and (not columns or columns[-1] == (None, None)):
                    continue
                if entry_n and entry_p:
                    one, other = nmos[entry_n[0]], pmos[entry_p[0]]
                    loops = one.drain == one.source and other.drain == other.source
                    if one.gate != other.gate and not loops:
                        continue
                following = {}
                for row, entry in (("nmos", entry_n), ("pmos", entry_p)):
                    used, slots, _ = state[row]
                    if entry is None:
                        following[row] = (used, slots + [None], None)
                    else:
                        index, left, right = entry
                        start = slots[:-1] + [left]
                        following[row] = (used | {index}, start + [right], entry)
                walk(following, columns + [(entry_n, entry_p)])

    walk({row: (frozenset(), [None], None) for row in units}, [])
    return costs


def check_columns(cell):
    rows = cell.rows
    assert len(rows["nmos"].devices) == len(rows["pmos"].devices) == cell.columns
    for row in rows.values():
        assert len(row.slots) == cell.columns + 1
        for index, device in enumerate(row.devices):
            if device is not None:
                assert sorted(row.slots[index:index + 2]) == sorted((device.drain, device.source))
    for one, other in zip(rows["nmos"].devices, rows["pmos"].devices):
        if one and other and one.gate != other.gate:
            assert one.drain == one.source and other.drain == other.source
    count_n = Counter(device.gate for device in rows["nmos"].devices if device)
    count_p = Counter(device.gate for device in rows["pmos"].devices if device)
    shared_gates = Counter(one.gate for one, other in zip(rows["nmos"].devices, rows["pmos"].devices)
                           if one and other and one.gate == other.gate)
    for gate in count_n:
        assert shared_gates[gate] == min(count_n[gate], count_p[gate]), gate


def shared(devices):
    nmos = tuple(device for device in devices if device.polarity == "nmos")
    pmos = tuple(device for device in devices if device.polarity == "pmos")
    return nmos, pmos


NAND2 = [mos("MP0", "Y", "A", "VDD", "pmos"), mos("MP1", "Y", "B", "VDD", "pmos"),
         mos("MN0", "Y", "A", "n1"), mos("MN1", "n1", "B", "VSS")]
AOI21 = [mos("MN0", "Y", "A", "n1"), mos("MN1", "n1", "B", "VSS"), mos("MN2", "Y", "C", "VSS"),
         mos("MP0", "VDD", "A", "p1", "pmos"), mos("MP1", "VDD", "B", "p1", "pmos"),
         mos("MP2", "p1", "C", "Y", "pmos")]


# single row, thesis example

def test_thesis_pairing_path_covers_every_edge_once():
    result = euler_path(thesis_graph(), "thesis")
    numbers = result.graph.numbers
    assert [tuple(sorted((numbers[a], numbers[b]))) for a, b in result.pseudo_edges] == [(3, 8)]
    assert len(result.edges) == 13
    assert sorted(edge.index for edge in result.edges) == list(range(13))
    assert result.gaps == 1
    for edge, left, right in zip(result.edges, result.nets, result.nets[1:]):
        assert {left, right} == {edge.left, edge.right}


def test_thesis_pairing_path_is_the_cheapest():
    result = euler_path(thesis_graph(), "thesis")
    assert result.cost[1:] == min(all_euler_costs(result.graph))


def test_printed_path_is_an_euler_path_and_costs_no_less():
    result = euler_path(thesis_graph(), "thesis")
    remaining = [(str(result.graph.numbers[edge.left]), edge.label, str(result.graph.numbers[edge.right]))
                 for edge in result.edges]
    for left, label, right in zip(PRINTED_PATH[0::2], PRINTED_PATH[1::2], PRINTED_PATH[2::2]):
        match = (left, label, right) if (left, label, right) in remaining else (right, label, left)
        remaining.remove(match)
    assert remaining == []
    assert slot_cost(PRINTED_PATH[0::2]) >= result.cost[1:]


@pytest.mark.parametrize("reverse", [False, True])
def test_exact_pairing_takes_the_cheapest_pairing(reverse):
    graph = thesis_graph(reverse)
    per_pairing = [min(all_euler_costs(graph.with_pseudo_edges(pairs))) for pairs in all_pairings(graph)]
    assert len(set(per_pairing)) > 1
    exact = euler_path(graph, "exact")
    assert exact.cost == (1,) + min(per_pairing)
    assert exact.cost <= euler_path(graph, "thesis").cost


def test_exact_pairing_on_the_thesis_example():
    thesis = euler_path(thesis_graph(), "thesis")
    exact = euler_path(thesis_graph(), "exact")
    assert thesis.cost == (1, 3, 24)
    assert exact.cost == (1, 3, 22)


# single row, choices of unequal cost

@pytest.mark.parametrize("reverse", [False, True])
def test_single_row_takes_fewest_tracks_then_least_metal(reverse):
    devices = [mos("M0", "a", "A", "b"), mos("M1", "b", "B", "a"), mos("M2", "b", "C", "a"),
               mos("M3", "b", "D", "d"), mos("M4", "a", "E", "d")]
    if reverse:
        devices.reverse()
    graph = diffusion_graph(devices, "nmos")
    costs = all_euler_costs(graph)
    fewest = min(tracks for tracks, _ in costs)
    assert len({tracks for tracks, _ in costs}) > 1
    assert len({metal for tracks, metal in costs if tracks == fewest}) > 1
    assert euler_path(graph).cost == (0,) + min(costs)


def test_fingers_are_placed_each():
    graph = diffusion_graph([mos("M0", "a", "A", "b", m=2), mos("M1", "b", "B", "c")], "nmos")
    result = euler_path(graph)
    assert [edge.device.name for edge in result.edges].count("M0") == 2
    assert result.gaps == 0


def test_split_row_needs_the_exact_pairing():
    graph = diffusion_graph([mos("M0", "a", "P", "b"), mos("M1", "c", "Q", "d")], "nmos")
    with pytest.raises(GraphError, match="unconnected"):
        euler_path(graph, "thesis")
    result = euler_path(graph, "exact")
    assert result.gaps == 1 and len(result.edges) == 3


def test_single_row_with_loops_only():
    graph = diffusion_graph([mos("C0", "VSS", "VDD", "VSS")], "nmos")
    result = euler_path(graph)
    assert result.nets == ["VSS", "VSS"] and result.cost == (0, 1, 1)


@pytest.mark.parametrize("name, costs", [
    ("loops", {(1, 4), (2, 6)}),
    ("loops_reversed", {(1, 4), (2, 6)}),
    ("spans", {(2, 5), (2, 6)}),
    ("spans_reversed", {(2, 5), (2, 6)}),
])
def test_single_row_gate_order_whatever_the_card_order(name, costs):
    # The search meets the dearer path first in loops_reversed and spans, and the cheaper
    # one first in the other two, so neither the first nor the last path found will do.
    graph = diffusion_graph(read_subckt(CASES / "gate_order.cdl", name).devices, "nmos")
    assert all_euler_costs(graph) == costs
    assert euler_path(graph).cost == (0,) + min(costs)
    assert euler_path(graph, "exact").cost == (0,) + min(costs)


def pairing_costs(graph):
    """Cost of the best path of each pairing, in the order all_pairings offers them."""
    return {tuple(numbered_pairs(graph, pairs)): (len(pairs),) + min(all_euler_costs(graph.with_pseudo_edges(pairs)))
            for pairs in all_pairings(graph)}


def numbered_pairs(graph, pairs):
    return [tuple(sorted((graph.numbers[left], graph.numbers[right]))) for left, right in pairs]


@pytest.mark.parametrize("name, cheap, dear", [("odd_four", (2, 3), (3, 4)), ("odd_four_reversed", (1, 3), (1, 2))])
def test_exact_pairing_whatever_the_numbering(name, cheap, dear):
    # w-u is the cheap pseudo-edge and w-v the dear one. all_pairings offers w-v before w-u
    # in odd_four and after it, last of all, in odd_four_reversed.
    graph = diffusion_graph(read_subckt(CASES / "pairing.cdl", name).devices, "nmos")
    costs = pairing_costs(graph)
    offered = list(costs)
    assert costs[(cheap,)] == (1, 2, 8) == min(costs.values())
    assert costs[(dear,)] == (1, 3, 12)
    assert list(costs.values()).count(min(costs.values())) == 1
    assert (offered.index((dear,)) < offered.index((cheap,))) == (name == "odd_four")
    exact = euler_path(graph, "exact")
    assert numbered_pairs(graph, exact.pseudo_edges) == [cheap]
    assert exact.cost == (1, 2, 8)


@pytest.mark.parametrize("name, pair, cost", [("odd_four", (3, 4), (1, 3, 12)),
                                              ("odd_four_reversed", (1, 3), (1, 2, 8))])
def test_thesis_pairing_follows_the_numbering(name, pair, cost):
    # u and v tie on three edges, and the rule takes the later number, which is v in
    # odd_four and u in odd_four_reversed.
    graph = diffusion_graph(read_subckt(CASES / "pairing.cdl", name).devices, "nmos")
    thesis = euler_path(graph, "thesis")
    assert numbered_pairs(graph, thesis.pseudo_edges) == [pair]
    assert thesis.cost == cost


# shared rows

def test_nand2_needs_two_columns_and_keeps_y_aligned():
    cell = place(Subckt("nand2", ["Y", "A", "B", "VDD", "VSS"], NAND2))
    check_columns(cell)
    nmos, pmos = cell.rows["nmos"], cell.rows["pmos"]
    assert cell.columns == 2
    assert nmos.gaps == 0 and pmos.gaps == 0
    assert None not in nmos.devices + pmos.devices
    assert any(left == right == "Y" for left, right in zip(nmos.slots, pmos.slots))


def test_nand2_is_the_cheapest_order():
    placement = shared_order(*shared(NAND2))
    assert placement.cost == min(all_order_costs(*shared(NAND2)))


def test_tie_cell_leaves_one_pmos_column_empty():
    cell = place(read_subckt(CASES / "tie.cdl"))
    check_columns(cell)
    nmos, pmos = cell.rows["nmos"], cell.rows["pmos"]
    assert cell.columns == 2
    assert [device is None for device in pmos.devices].count(True) == 1
    assert nmos.gaps == 0 and pmos.gaps == 0
    column = pmos.devices.index(next(device for device in pmos.devices if device))
    assert nmos.devices[column].gate == pmos.devices[column].gate == "net1"


def test_decap_shares_one_split_poly_column():
    cell = place(read_subckt(CASES / "decap.cdl"))
    check_columns(cell)
    (nmos,), (pmos,) = cell.rows["nmos"].devices, cell.rows["pmos"].devices
    assert cell.columns == 1
    assert (nmos.gate, pmos.gate) == ("VDD", "VSS")
    assert cell.rows["nmos"].slots == ["VSS", "VSS"] and cell.rows["pmos"].slots == ["VDD", "VDD"]
    assert cell.rows["nmos"].metal_length == 1


@pytest.mark.parametrize("devices", [
    [mos("MN0", "Y", "A", "VSS"), mos("MP0", "Y", "B", "VDD", "pmos")],
    [mos("MN0", "VSS", "VDD", "VSS"), mos("MP0", "Y", "B", "VDD", "pmos")],
    [mos("MN0", "Y", "A", "VSS"), mos("MP0", "VDD", "VSS", "VDD", "pmos")],
])
def test_different_gates_never_share_a_column_otherwise(devices):
    cell = place(Subckt("split", [], devices))
    check_columns(cell)
    assert cell.columns == 2


@pytest.mark.parametrize("order_n", list(permutations(range(3))))
def test_aoi21_gate_order_whatever_the_card_order(order_n):
    # Orders such as A C B need a gap, so the first order tried is the worse one for some cards.
    nmos, pmos = shared(AOI21)
    best = min(all_order_costs(nmos, pmos))
    for order_p in (range(3), reversed(range(3))):
        placement = shared_order([nmos[index] for index in order_n], [pmos[index] for index in order_p])
        assert placement.cost == best
        assert placement.cost[0] == 3


def test_a_break_in_both_rows_takes_an_empty_column():
    devices = [mos("MN0", "a", "A", "b"), mos("MN1", "c", "B", "d"),
               mos("MP0", "e", "A", "f", "pmos"), mos("MP1", "g", "B", "h", "pmos")]
    cell = place(Subckt("apart", [], devices))
    check_columns(cell)
    assert cell.columns == 3
    assert cell.rows["nmos"].devices[1] is None and cell.rows["pmos"].devices[1] is None
    assert cell.rows["nmos"].gaps == 1 and cell.rows["pmos"].gaps == 1
    assert row_path(cell.rows["nmos"])[3] is BREAK
    assert shared_order(*shared(devices)).cost == min(all_order_costs(*shared(devices)))


def test_a_gate_in_both_rows_keeps_one_column():
    # Without the rule the best order takes 4 columns, with A and B in different columns
    # in the two rows, so their poly could not run straight through.
    devices = [mos("MN0", "a", "A", "b"), mos("MN1", "b", "B", "a"), mos("MN2", "Y", "C", "VSS"),
               mos("MP0", "c", "A", "VDD", "pmos"), mos("MP1", "Y", "B", "d", "pmos"),
               mos("MP2", "VDD", "C", "Y", "pmos")]
    cell = place(Subckt("split_gates", [], devices))
    check_columns(cell)
    assert cell.columns == 5
    placement = shared_order(*shared(devices))
    assert placement.cost == min(all_order_costs(*shared(devices))) == (5, 3, 10, -1)


@pytest.mark.parametrize("reverse", [False, True])
def test_first_tie_break_takes_fewer_columns(reverse):
    # Both rows are two-device chains. In reverse card order the search first places B
    # drain first in both rows, so A only fits after an empty column.
    nmos_devices = [mos("MN0", "VSS", "A", "n1"), mos("MN1", "n1", "B", "n2")]
    pmos_devices = [mos("MP0", "p1", "A", "Y", "pmos"), mos("MP1", "Y", "B", "VDD", "pmos")]
    costs = all_order_costs(tuple(nmos_devices), tuple(pmos_devices))
    assert (2, 0, 0, 0) in costs and any(cost[0] == 3 for cost in costs)
    if reverse:
        nmos_devices.reverse()
        pmos_devices.reverse()
    placement = shared_order(nmos_devices, pmos_devices)
    assert placement.cost == (2, 0, 0, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_second_tie_break_takes_fewer_tracks(reverse):
    # A and C close a loop in both rows and B sits apart, so every order takes 4 columns.
    # In reverse card order the first order found runs both loops from the far side
    # (n1 Y n1 and VDD Y VDD), which costs 3 tracks and 6 pitches. Run from Y they need 2 and 5.
    nmos_devices = [mos("MN0", "Y", "A", "n1"), mos("MN1", "n2", "B", "VSS"), mos("MN2", "n1", "C", "Y")]
    pmos_devices = [mos("MP0", "Y", "A", "VDD", "pmos"), mos("MP1", "Y", "B", "p1", "pmos"),
                    mos("MP2", "VDD", "C", "Y", "pmos")]
    costs = all_order_costs(tuple(nmos_devices), tuple(pmos_devices))
    assert {(4, 2, 5, -2), (4, 3, 6, 0)} <= costs
    assert min(cost[0] for cost in costs) == 4
    if reverse:
        nmos_devices.reverse()
        pmos_devices.reverse()
    placement = shared_order(nmos_devices, pmos_devices)
    assert placement.cost == (4, 2, 5, -2)


@pytest.mark.parametrize("reverse", [False, True])
def test_third_tie_break_takes_less_metal(reverse):
    # The nMOS row needs a break, so the pMOS chain gets an empty column too. Every order
    # takes 3 columns and 1 track; the best keeps p1 on both sides of the empty column
    # (1 pitch), and the first order met in reverse card order stretches p1 over 3.
    nmos_devices = [mos("MN0", "Y", "A", "n1"), mos("MN1", "VSS", "B", "n2")]
    pmos_devices = [mos("MP0", "VDD", "A", "p1", "pmos"), mos("MP1", "p1", "B", "Y", "pmos")]
    costs = all_order_costs(tuple(nmos_devices), tuple(pmos_devices))
    assert {cost[:2] for cost in costs} == {(3, 1)}
    assert {(3, 1, 1, 0), (3, 1, 3, 0)} <= costs
    if reverse:
        nmos_devices.reverse()
        pmos_devices.reverse()
    placement = shared_order(nmos_devices, pmos_devices)
    assert placement.cost == (3, 1, 1, 0)
    assert placement.slots["pmos"][1:3] == ["p1", "p1"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("pmos_drain", ["VDD", "Y"])
def test_last_tie_break_takes_the_more_aligned_order(reverse, pmos_drain):
    # Both pMOS orders, VDD Y VDD and Y VDD Y, cost 2 columns, 1 track and 2 pitches of
    # metal, and only Y VDD Y lines up with the Y of the nMOS row. Written with VDD as
    # drain, the search meets the less aligned order first.
    def pmos(name, gate):
        other = "Y" if pmos_drain == "VDD" else "VDD"
        return mos(name, pmos_drain, gate, other, "pmos")

    nmos_devices = [mos("MN0", "Y", "A", "n1"), mos("MN1", "n1", "B", "VSS")]
    pmos_devices = [pmos("MP0", "A"), pmos("MP1", "B")]
    costs = all_order_costs(tuple(nmos_devices), tuple(pmos_devices))
    assert {(2, 1, 2, -1), (2, 1, 2, 0)} <= costs
    if reverse:
        nmos_devices.reverse()
        pmos_devices.reverse()
    placement = shared_order(nmos_devices, pmos_devices)
    assert placement.cost == (2, 1, 2, -1)
    assert placement.slots["pmos"] == ["Y", "VDD", "Y"]


def test_fewer_pmos_than_nmos_with_fingers():
    devices = [mos("MN0", "Y", "A", "VSS", m=2), mos("MP0", "Y", "A", "VDD", "pmos")]
    cell = place(Subckt("finger", [], devices))
    check_columns(cell)
    assert [device.name for device in cell.rows["nmos"].devices] == ["MN0", "MN0"]
    assert cell.columns == 2 and cell.rows["pmos"].gaps == 0


def test_placement_is_deterministic():
    first = place(Subckt("aoi21", [], AOI21))
    second = place(Subckt("aoi21", [], AOI21))
    assert first == second


# rows read back

def test_row_path_marks_breaks():
    cell = place(Subckt("thesis", [], read_subckt(THESIS).devices))
    nmos = cell.rows["nmos"]
    assert cell.columns == 13 and nmos.devices.count(None) == 1
    assert cell.rows["pmos"].devices == [None] * 13
    path = row_path(nmos)
    assert [item is BREAK for item in path].count(True) == 1 and len(row_pseudo_edges(path)) == 1
    assert row_path(cell.rows["pmos"]) == []


@pytest.mark.parametrize("devices, gaps", [
    ([None, "a", None, None, "b", None], 1),
    (["a", None, "b", None, "c"], 2),
    ([None, None], 0),
])
def test_gaps_count_breaks_between_devices(devices, gaps):
    assert count_gaps(devices) == gaps


# limits and bad input

@pytest.mark.parametrize("search", ["single", "shared"])
def test_search_limit_just_past_the_count(search):
    def run(limit):
        if search == "single":
            return euler_path(thesis_graph(), "exact", limit)
        return shared_order(*shared(AOI21), limit=limit)

    used = run(10 ** 6).expanded
    assert run(used).expanded == used
    with pytest.raises(SearchLimitError, match=f"EXPANSION_LIMIT\\) of {used - 1} "):
        run(used - 1)


def test_pairings_that_join_nothing_count_against_the_limit():
    # The capacitor on z has no odd net, so none of the 6.5e9 pairings of the 20 leaves joins it.
    devices = [mos(f"M{index}", "hub", f"G{index}", f"leaf{index}") for index in range(20)]
    graph = diffusion_graph(devices + [mos("C0", "z", "VDD", "z")], "nmos")
    with pytest.raises(SearchLimitError, match="EXPANSION_LIMIT\\) of 1000 "):
        euler_path(graph, "exact", 1000)


def test_too_many_fingers_are_refused_by_name():
    wide = [mos("MN0", "Y", "A", "VSS", ng=FINGER_LIMIT), mos("MP0", "Y", "A", "VDD", "pmos", ng=2)]
    with pytest.raises(SearchLimitError, match=f"302 fingers, more than the finger limit \\(FINGER_LIMIT\\) of {FINGER_LIMIT}"):
        place(Subckt("wide", [], wide))
    with pytest.raises(SearchLimitError, match="finger limit"):
        euler_path(diffusion_graph([mos("MN0", "Y", "A", "VSS", ng=FINGER_LIMIT + 1)], "nmos"))


@pytest.mark.parametrize("limit", [0, -5, 2.5, "many", True])
def test_bad_limits_are_refused(limit):
    with pytest.raises(UbrikError, match="search limit"):
        euler_path(thesis_graph(), "thesis", limit)


def test_unknown_pairing_is_refused():
    with pytest.raises(UbrikError, match="unknown pairing"):
        place(Subckt("nand2", [], NAND2), pairing="nokit")


def test_nothing_to_place_is_refused():
    diode = Device("D0", "diode", "dantenna", ("VSS", "A"), 0.78e-6, 0.78e-6)
    with pytest.raises(GraphError, match="no MOS"):
        place(Subckt("antenna", [], [diode]))
    with pytest.raises(GraphError, match="both rows"):
        shared_order(NAND2[2:], [])


def test_errors_name_the_subckt_card():
    diode = Device("D0", "diode", "dantenna", ("VSS", "A"), 0.78e-6, 0.78e-6)
    with pytest.raises(GraphError, match=r"^cells/antenna\.cdl:4: antenna: no MOS transistors to place$"):
        place(Subckt("antenna", [], [diode], path="cells/antenna.cdl", line=4))
    split = [mos("M0", "a", "P", "b"), mos("M1", "c", "Q", "d")]
    with pytest.raises(GraphError, match=r"^chains\.cdl:7: nmos row: .* unconnected parts"):
        place(Subckt("chains", [], split, path="chains.cdl", line=7))
    with pytest.raises(SearchLimitError, match=r"^aoi\.cdl:1: shared column order search of aoi21"):
        place(Subckt("aoi21", [], AOI21, path="aoi.cdl", line=1), limit=5)
