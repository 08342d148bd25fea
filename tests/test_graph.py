import copy
import json
import pickle
from collections import Counter
from pathlib import Path

import pytest

from ubrik.cli import main
from ubrik.graph import (BREAK, BREAK_TEXT, GraphError, all_pairings, check_coverable, diffusion_graph,
                         gate_label, thesis_pairing)
from ubrik.netlist import Device, read_subckt

ROOT = Path(__file__).resolve().parent
THESIS = ROOT / "fixtures" / "thesis_4_4.cdl"
CASES = ROOT / "cases" / "graph"

# Renumbered list printed in Section 4.4 of the thesis
PRINTED = {
    1: "(1 G4 2)(1 G3 3)",
    2: "(2 G4 8)(2 G8 3)(2 G3 8)(2 G4 1)",
    3: "(3 G7 5)(3 G3 4)(3 G3 1)(3 G4 4)(3 G8 2)",
    4: "(4 G3 3)(4 G4 3)(4 G3 6)",
    5: "(5 G7 7)(5 G7 3)",
    6: "(6 G4 7)(6 G3 4)",
    7: "(7 G8 8)(7 G7 5)(7 G4 6)",
    8: "(8 G3 2)(8 G8 7)(8 G4 2)",
}


def mos(name, drain, gate, source, polarity="nmos", m=1, ng=1):
    bulk = "VSS" if polarity == "nmos" else "VDD"
    return Device(name, "mos", f"sg13_lv_{polarity}", (drain, gate, source, bulk), 1e-6, 0.13e-6, m, ng)


def triples(text):
    found = []
    for item in text.strip("()").split(")("):
        left, label, right = item.split()
        found.append((int(left), label, int(right)))
    return found


def thesis_graph():
    return diffusion_graph(read_subckt(THESIS).devices, "nmos")


def numbered(graph, pairs):
    return [tuple(sorted((graph.numbers[left], graph.numbers[right]))) for left, right in pairs]


# thesis example

def test_renumbering_gives_the_printed_list():
    graph = thesis_graph()
    table = graph.adjacency()
    assert sorted(table) == sorted(PRINTED)
    for number, text in PRINTED.items():
        assert Counter(table[number]) == Counter(triples(text)), number


def test_renumbering_follows_first_appearance():
    graph = thesis_graph()
    assert graph.numbers == {"9": 1, "7": 2, "5": 3, "8": 4, "6": 5, "11": 6, "0": 7, "10": 8}


def test_thesis_degrees_and_odd_vertices():
    graph = thesis_graph()
    degrees = {graph.numbers[net]: degree for net, degree in graph.degrees().items()}
    assert degrees == {1: 2, 2: 4, 3: 5, 4: 3, 5: 2, 6: 2, 7: 3, 8: 3}
    assert [graph.numbers[net] for net in graph.odd()] == [3, 4, 7, 8]


def test_thesis_rule_joins_3_and_8():
    graph = thesis_graph()
    assert numbered(graph, thesis_pairing(graph)) == [(3, 8)]


# edges

def test_gate_labels():
    assert gate_label("4") == "G4"
    assert gate_label("G4") == "G4"
    assert gate_label("CLK") == "CLK"


def test_fingers_become_parallel_edges():
    graph = diffusion_graph([mos("M0", "a", "g", "b", m=2, ng=3)], "nmos")
    assert len(graph.edges) == 6
    assert graph.degrees() == {"a": 6, "b": 6}
    assert {edge.finger for edge in graph.edges} == set(range(6))


def test_self_loop_counts_two():
    graph = diffusion_graph([mos("C0", "VSS", "VDD", "VSS"), mos("M1", "VSS", "A", "Y")], "nmos")
    assert graph.degrees() == {"VSS": 3, "Y": 1}
    assert graph.adjacency()[1] == [(1, "VDD", 1), (1, "A", 2)]


def test_rows_keep_their_own_polarity():
    devices = [mos("MN0", "Y", "A", "VSS"), mos("MP0", "Y", "A", "VDD", "pmos"),
               Device("D0", "diode", "dantenna", ("VSS", "A"), 0.78e-6, 0.78e-6)]
    assert list(diffusion_graph(devices, "nmos").numbers) == ["Y", "VSS"]
    assert list(diffusion_graph(devices, "pmos").numbers) == ["Y", "VDD"]


def test_an_empty_row_is_an_empty_graph():
    graph = diffusion_graph([mos("MN0", "Y", "A", "VSS")], "pmos")
    assert graph.edges == [] and graph.numbers == {}


# thesis pairing rule

def star(center_first):
    # a has degree 3, b, c and d degree 1
    if center_first:
        return [mos("M0", "a", "P", "b"), mos("M1", "a", "Q", "c"), mos("M2", "a", "R", "d")]
    return [mos("M0", "d", "R", "a"), mos("M1", "c", "Q", "a"), mos("M2", "b", "P", "a")]


@pytest.mark.parametrize("center_first", [True, False])
def test_thesis_rule_takes_the_most_edges_first(center_first):
    graph = diffusion_graph(star(center_first), "nmos")
    pairs = thesis_pairing(graph)
    assert len(pairs) == 1 and "a" in pairs[0]


@pytest.mark.parametrize("center_first, later", [(True, "d"), (False, "b")])
def test_thesis_rule_breaks_ties_to_the_later_number(center_first, later):
    graph = diffusion_graph(star(center_first), "nmos")
    assert set(thesis_pairing(graph)[0]) == {"a", later}


@pytest.mark.parametrize("reverse", [False, True])
def test_thesis_rule_prefers_degree_three_over_one(reverse):
    # odd nets h and m of degree 3, l1 and l2 of degree 1; a degree-1 net is numbered last
    devices = [mos("M0", "l1", "A", "h"), mos("M1", "h", "B", "m"), mos("M2", "h", "C", "m"),
               mos("M3", "m", "D", "l2")]
    if reverse:
        devices.reverse()
    graph = diffusion_graph(devices, "nmos")
    degrees = graph.degrees()
    assert sorted(degrees[net] for net in graph.odd()) == [1, 1, 3, 3]
    assert degrees[graph.nets[-1]] == 1
    assert [set(pair) for pair in thesis_pairing(graph)] == [{"h", "m"}]


@pytest.mark.parametrize("name, later", [("odd_four", "v"), ("odd_four_reversed", "u")])
def test_thesis_rule_tie_follows_the_card_order(name, later):
    # u and v both have three edges, so the card order decides which one joins w
    graph = diffusion_graph(read_subckt(CASES / "pairing.cdl", name).devices, "nmos")
    degrees = graph.degrees()
    assert degrees["u"] == degrees["v"] == 3 and degrees["w"] == 5
    assert [set(pair) for pair in thesis_pairing(graph)] == [{"w", later}]


def test_thesis_rule_repeats_until_two_are_left():
    devices = [mos(f"M{index}", "hub", f"G{index}", f"leaf{index}") for index in range(5)]
    graph = diffusion_graph(devices, "nmos")
    assert len(graph.odd()) == 6
    pairs = thesis_pairing(graph)
    assert len(pairs) == 2
    assert len(graph.with_pseudo_edges(pairs).odd()) == 2


def test_no_pseudo_edge_for_two_odd_vertices():
    graph = diffusion_graph([mos("M0", "a", "A", "b"), mos("M1", "b", "B", "c")], "nmos")
    assert thesis_pairing(graph) == []
    assert list(all_pairings(graph)) == [[]]


def test_every_pairing_is_offered():
    four = list(all_pairings(thesis_graph()))
    assert len(four) == 6 and len({tuple(pairs) for pairs in four}) == 6
    devices = [mos(f"M{index}", "hub", f"G{index}", f"leaf{index}") for index in range(5)]
    assert len(list(all_pairings(diffusion_graph(devices, "nmos")))) == 15 * 3


# bad input

def test_zero_fingers_are_refused():
    with pytest.raises(GraphError, match="m=0"):
        diffusion_graph([mos("M0", "a", "A", "b", m=0)], "nmos")


def test_missing_net_is_refused():
    with pytest.raises(GraphError, match="M0"):
        diffusion_graph([mos("M0", "a", "", "b")], "nmos")


def test_unknown_polarity_is_refused():
    with pytest.raises(GraphError, match="nokit"):
        diffusion_graph([mos("M0", "a", "A", "b")], "nokit")


def test_pseudo_edge_to_an_unknown_net_is_refused():
    with pytest.raises(GraphError, match="outside the graph"):
        thesis_graph().with_pseudo_edges([("5", "nowhere")])


def test_split_graph_is_not_coverable():
    graph = diffusion_graph([mos("M0", "a", "P", "b"), mos("M1", "c", "Q", "d")], "nmos")
    with pytest.raises(GraphError, match="2 unconnected parts"):
        check_coverable(graph.with_pseudo_edges(thesis_pairing(graph)))
    with pytest.raises(GraphError, match="no transistors"):
        check_coverable(diffusion_graph([], "nmos"))


# ubrik graph

def run_json(capsys, *arguments):
    assert main(["graph", *map(str, arguments), "--json"]) == 0
    return json.loads(capsys.readouterr().out)


def cost(entry):
    return (entry["gaps"], entry["tracks"], entry["metal_length"])


def test_graph_json_on_the_thesis_example(capsys):
    report = run_json(capsys, THESIS)
    nmos = report["rows"]["nmos"]
    assert nmos["renumbered"]["9"] == 1 and nmos["renumbered"]["10"] == 8
    assert nmos["degrees"]["3"] == 5
    assert nmos["odd"] == [3, 4, 7, 8]
    assert nmos["pseudo_edges"] == [[3, 8]]
    assert len(nmos["path"]) == 2 * 13 + 1
    assert nmos["path"].count(None) == 1 and nmos["gaps"] == 1
    assert (nmos["tracks"], nmos["metal_length"]) == (3, 24)
    assert report["rows"]["pmos"] == {"renumbered": {}, "degrees": {}, "odd": [], "pseudo_edges": [],
                                      "path": [], "gaps": 0, "tracks": 0, "metal_length": 0}


def test_graph_exact_is_no_worse_than_thesis(capsys):
    thesis = run_json(capsys, THESIS)["rows"]["nmos"]
    exact = run_json(capsys, THESIS, "--pairing", "exact")
    choices = exact["pairing"]["rows"]["nmos"]
    assert cost(choices["thesis"]) == cost(thesis)
    assert cost(choices["exact"]) <= cost(choices["thesis"])
    assert cost(exact["rows"]["nmos"]) == cost(choices["exact"])


def test_graph_text_prints_both_choices(capsys):
    assert main(["graph", str(THESIS), "--pairing", "exact"]) == 0
    text = capsys.readouterr().out
    assert "odd vertices  3 4 7 8" in text
    assert "pmos row\n  empty" in text
    assert "  thesis  3-8 " in text and "  exact   " in text


def test_graph_shared_cell(capsys):
    report = run_json(capsys, CASES / "nand2.cdl")
    assert report["search"] == "shared"
    for row in report["rows"].values():
        assert row["gaps"] == 0 and len(row["path"]) == 5


def test_graph_exact_joins_what_the_thesis_rule_leaves_split(capsys):
    report = run_json(capsys, CASES / "two_chains.cdl", "--pairing", "exact")
    assert report["rows"]["nmos"]["gaps"] == 1
    assert "unconnected" in report["pairing"]["rows"]["nmos"]["thesis"]["failure"]
    assert main(["graph", str(CASES / "two_chains.cdl")]) == 1
    error = capsys.readouterr().err
    assert f"{CASES / 'two_chains.cdl'}:2: nmos row:" in error and "unconnected parts" in error


def test_graph_picks_the_named_subckt(capsys):
    report = run_json(capsys, CASES / "cells.cdl", "--subckt", "pulldown")
    assert report["search"] == "single-row"
    assert report["rows"]["nmos"]["odd"] == [3, 4]
    assert main(["graph", str(CASES / "cells.cdl")]) == 1
    assert "must be named" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("truncated.cdl", "truncated card"),
    ("no_mos.cdl", "no_mos.cdl:2: antenna: no MOS transistors to place"),
    ("missing.cdl", "can't read"),
])
def test_graph_fails_on_bad_netlists(capsys, case, message):
    assert main(["graph", str(CASES / case), "--json"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_graph_reports_where_the_thesis_track_steps_differ(capsys):
    report = run_json(capsys, CASES / "nested.cdl")
    assert report["rows"]["nmos"]["tracks"] == 2
    assert report["thesis_tracks"]["nmos"] == 1
    assert main(["graph", str(CASES / "nested.cdl")]) == 0
    assert "tracks        2 (the thesis track steps give 1)" in capsys.readouterr().out


# a net named X

def text_rows(text):
    """Printed fields of each row, by polarity."""
    rows = {}
    for block in text.split("\n\n")[1:]:
        title, *fields = block.splitlines()
        if title.endswith(" row"):
            rows[title.split()[0]] = {line[2:16].strip(): line[16:] for line in fields}
    return rows


def printed_pairs(field):
    return [] if field == "none" else field.split()


@pytest.mark.parametrize("pairing", ["thesis", "exact"])
def test_input_named_x_is_a_gate_not_a_break(capsys, pairing):
    report = run_json(capsys, CASES / "net_x.cdl", "--subckt", "nand2_x", "--pairing", pairing)
    for row in report["rows"].values():
        assert row["gaps"] == 0 and row["pseudo_edges"] == []
        assert None not in row["path"] and row["path"][1] == "X"
    assert main(["graph", str(CASES / "net_x.cdl"), "--subckt", "nand2_x", "--pairing", pairing]) == 0
    for fields in text_rows(capsys.readouterr().out).values():
        assert (fields["pseudo-edges"], fields["gaps"]) == ("none", "0")
        assert BREAK_TEXT not in fields["path"]


@pytest.mark.parametrize("pairing", ["thesis", "exact"])
@pytest.mark.parametrize("subckt, rows", [("inv3_x", ("nmos", "pmos")), ("pulldown_x", ("nmos",))])
def test_output_named_x_beside_a_real_break(capsys, pairing, subckt, rows):
    report = run_json(capsys, CASES / "net_x.cdl", "--subckt", subckt, "--pairing", pairing)
    for polarity in rows:
        row = report["rows"][polarity]
        x = row["renumbered"]["X"]
        assert row["gaps"] == 1 and len(row["pseudo_edges"]) == 1
        assert row["path"].count(None) == 1 and row["path"].index(None) % 2 == 1
        assert x in row["path"][0::2]
    assert main(["graph", str(CASES / "net_x.cdl"), "--subckt", subckt, "--pairing", pairing]) == 0
    printed = text_rows(capsys.readouterr().out)
    for polarity in rows:
        fields = printed[polarity]
        assert fields["gaps"] == "1" and len(printed_pairs(fields["pseudo-edges"])) == 1
        assert fields["path"].split().count(BREAK_TEXT) == 1


def test_the_break_is_one_object_that_no_net_can_equal():
    assert BREAK != "X" and BREAK != BREAK_TEXT and BREAK is copy.deepcopy(BREAK)
    assert BREAK is pickle.loads(pickle.dumps(BREAK))
    # The reader takes any word holding "=" for a parameter, so no net can be spelt this way.
    assert "=" in BREAK_TEXT and not any(space in BREAK_TEXT for space in " \t")
    assert diffusion_graph([mos("M0", "a", "X", "b")], "nmos").with_pseudo_edges([("a", "b")]).edges[1].label is BREAK


def test_graph_says_hierarchy_is_not_read(capsys):
    path = CASES / "hier.cdl"
    assert main(["graph", str(path), "--subckt", "buf"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"ubrik: {path}:8: X0: calls subcircuit inv")
    assert "hierarchical netlists are not read" in captured.err
    assert "unknown model" not in captured.err
