import pytest

from ubrik.graph import BREAK
from ubrik.tracks import (TrackError, assign, flatten, intervals, left_edge, metal_length,
                          overlap_depth, path_slots, step1_drop_gates, step2_distinct_nodes,
                          step3_node_track_list, step4_no_conflict, step6_repeat, thesis_tracks)

# Track example of Section 4.6.2 of the thesis
EXAMPLE = "1 G1 2 G2 3 G3 1 G4 4 G5 6 G6 2 G7 3 G8 5 G9 6 G10 7 G11 5 G12 9".split()


def path_of(nets, gate="G"):
    path = [nets[0]]
    for index, net in enumerate(nets[1:], start=1):
        path += [f"{gate}{index}", net]
    return path


# thesis example

def test_example_gives_3_tracks_and_length_20():
    report = assign(EXAMPLE)
    assert report.thesis.count == 3
    assert report.count == 3
    assert not report.differs
    assert report.metal_length == 20


def test_example_steps():
    nodes = step1_drop_gates(EXAMPLE)
    assert nodes == "1 2 3 1 4 6 2 3 5 6 7 5 9".split()
    distinct = step2_distinct_nodes(nodes)
    assert distinct == ["1", "2", "3", "6", "5"]
    runs = step3_node_track_list(nodes, distinct)
    assert runs[0] == ["1", "2", "3", "1"] and runs[-1] == ["5", "6", "7", "5"]
    pairs = step4_no_conflict(runs)
    assert pairs == [("1", "6"), ("1", "5"), ("2", "5"), ("3", "5")]
    tracks = step6_repeat(flatten(pairs), pairs)
    assert len(tracks) == 3
    assert sorted(node for track in tracks for node in track) == sorted(distinct)


def test_example_track_lengths():
    spans = intervals(path_slots(EXAMPLE))
    assert {net: last - first for net, (first, last) in spans.items()} == {"1": 3, "2": 5, "3": 5, "6": 4, "5": 3}


# conflicts at the limit

def test_touching_nets_conflict_and_separate_nets_share():
    # a ends at slot 2 and b starts at slot 3: one track
    separate = path_of(["a", "x", "a", "b", "y", "b"])
    assert assign(separate).count == 1 and assign(separate).thesis.count == 1
    # b starts at slot 1, before a ends at slot 2: two tracks
    crossing = path_of(["a", "b", "a", "b"])
    assert assign(crossing).count == 2 and assign(crossing).thesis.count == 2


def test_nested_net_differs_from_the_thesis_steps():
    # b sits inside a without touching it; the one-way test of Step 4 misses the overlap
    report = assign(path_of(["a", "b", "x", "b", "a"]))
    assert report.count == 2
    assert report.thesis.count == 1
    assert report.differs


def test_a_net_free_of_none_takes_its_own_track():
    # every repeated net overlaps every other one
    report = assign(path_of(["a", "b", "c", "a", "b", "c"]))
    assert report.thesis.pairs == []
    assert report.thesis.count == 3 and report.count == 3


def test_no_repeated_net_needs_no_track():
    report = assign(path_of(["a", "b", "c"]))
    assert report.count == 0 and report.thesis.count == 0 and report.metal_length == 0


# packing and depth pick the same count whatever the order

@pytest.mark.parametrize("reverse", [False, True])
def test_left_edge_takes_the_fewest_tracks(reverse):
    slots = ["a", "b", "a", "c", "b", "d", "c", "d"]
    if reverse:
        slots.reverse()
    tracks = left_edge(slots)
    assert len(tracks) == 2
    spans = intervals(slots)
    for track in tracks:
        for one in track:
            for other in track:
                if one != other:
                    first, last = spans[one]
                    assert spans[other][1] < first or last < spans[other][0]


# Spans a 0-2, c 1-4, b 3-8 and e 5-7: never more than two at once
CROSSING = ["a", "c", "a", "b", "c", "e", "b", "e", "b"]


def first_fit_by_end(slots):
    """Track count when nets are packed in the order their spans end, each on the first
    track it fits. This greedy misses the least count for some orders."""
    tracks = []
    for span in sorted(intervals(slots).values(), key=lambda span: (span[1], span[0])):
        for track in tracks:
            if not any(span[0] <= other[1] and other[0] <= span[1] for other in track):
                track.append(span)
                break
        else:
            tracks.append([span])
    return len(tracks)


def check_tracks(tracks, slots):
    spans = intervals(slots)
    assert sorted(net for track in tracks for net in track) == sorted(spans)
    for track in tracks:
        for one in track:
            for other in track:
                if one != other:
                    assert spans[other][1] < spans[one][0] or spans[one][1] < spans[other][0], (one, other)


def test_crossing_spans_trap_a_greedy_packing():
    # Forward, b ends last and finds a and e on one track and c on the other.
    assert [first_fit_by_end(CROSSING), first_fit_by_end(CROSSING[::-1])] == [3, 2]


@pytest.mark.parametrize("reverse", [False, True])
def test_least_tracks_whatever_the_span_order(reverse):
    slots = CROSSING[::-1] if reverse else CROSSING
    assert overlap_depth(list(intervals(slots).values())) == 2
    tracks = left_edge(slots)
    assert len(tracks) == 2
    check_tracks(tracks, slots)
    thesis = thesis_tracks(path_of(slots))
    assert thesis.count == 2
    check_tracks(thesis.tracks, slots)


@pytest.mark.parametrize("spans", [[(0, 5), (1, 2), (3, 4)], [(3, 4), (1, 2), (0, 5)]])
def test_depth_is_the_greatest_overlap(spans):
    assert overlap_depth(spans) == 2


@pytest.mark.parametrize("spans, depth", [
    ([], 0),
    ([(0, 2), (2, 4)], 2),
    ([(2, 4), (0, 2)], 2),
    ([(0, 1), (2, 3)], 1),
    ([(0, 6), (1, 2), (2, 3), (3, 4)], 3),
    ([(1, 3), (1, 3), (3, 5)], 3),
])
def test_spans_touching_in_one_slot_overlap(spans, depth):
    assert overlap_depth(spans) == depth


def test_metal_length_skips_empty_slots():
    assert metal_length(["a", "b", None, "a", "b"]) == 3 + 3
    assert metal_length([None, "a", None]) == 0


def test_thesis_pairs_are_taken_once():
    runs = [["1", "2", "1"], ["3", "4", "3"]]
    assert step4_no_conflict(runs) == [("1", "3")]


def test_thesis_and_left_edge_agree_on_the_example_order_reversed():
    report = assign(list(reversed(EXAMPLE)))
    assert report.count == 3 and report.thesis.count == 3 and report.metal_length == 20


# bad input

@pytest.mark.parametrize("path, message", [
    ([], "empty path"),
    (["a", "G1"], "odd length"),
    (["a", "G1", None], "neither a net"),
    (None, "empty path"),
])
def test_garbled_paths_are_refused(path, message):
    with pytest.raises(TrackError, match=message):
        thesis_tracks(path)


def test_a_break_stands_in_a_gate_place():
    # a, G1, b, break, a: the break keeps b and a in slots of their own
    path = ["a", "G1", "b", BREAK, "a", "X", "c"]
    report = assign(path)
    assert path_slots(path) == ["a", "b", "a", "c"]
    assert report.count == 1 and report.thesis.count == 1 and report.metal_length == 2
    with pytest.raises(TrackError, match="diffusion break where a net belongs"):
        thesis_tracks(["a", "G1", BREAK])


def test_garbled_slots_are_refused():
    with pytest.raises(TrackError, match="not a net name"):
        left_edge(["a", 3, "a"])
    with pytest.raises(TrackError, match="no slot list"):
        metal_length(None)
