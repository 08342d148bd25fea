import math
import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from ubrik.harden import Bins, Guards, Layers, Wells, box_distance2, farthest, hr_tap, substrate_stripes


def point_distance2(x, y, box):
    dx = max(0, box.left - x, x - box.right)
    dy = max(0, box.bottom - y, y - box.top)
    return dx * dx + dy * dy


def brute(box, guards):
    best = -1
    for x in range(box.left, box.right + 1, 5):
        for y in range(box.bottom, box.top + 1, 5):
            best = max(best, min(point_distance2(x, y, guard) for guard in guards))
    return best


def test_farthest_equals_a_walk_over_every_grid_point():
    # fixed seed: the boxes are a spread of shapes, not a random gate
    draw = random.Random(7)
    for _ in range(40):
        def box(size):
            x, y = draw.randrange(0, 400) * 5, draw.randrange(0, 400) * 5
            return db.Box(x, y, x + draw.randrange(0, size) * 5, y + draw.randrange(0, size) * 5)
        activ = box(60)
        guards = [box(40) for _ in range(draw.randrange(1, 4))]
        value, x, y = farthest(activ, guards)
        assert value == brute(activ, guards)
        assert value == min(point_distance2(x, y, guard) for guard in guards)


@pytest.mark.parametrize("gap, expected", [(10000, 10000), (10005, 10005), (9995, 9995)])
def test_farthest_is_exact_on_and_past_a_limit(gap, expected):
    guard = db.Box(0, 0, 580, 1270)
    activ = db.Box(580 + gap - 300, 400, 580 + gap, 1200)
    value, x, y = farthest(activ, [guard])
    assert value == expected ** 2 and x == 580 + gap


def test_farthest_diagonal_on_the_limit():
    # 6 and 8 um apart in x and y: exactly 10 um, which a polygon for the circle would move
    guard = db.Box(0, 0, 100, 100)
    value, _, _ = farthest(db.Box(6100, 8100, 6100, 8100), [guard])
    assert value == 10000 ** 2
    assert math.isqrt(value) == 10000


def test_farthest_takes_the_nearest_guard_in_both_orders():
    near, far = db.Box(0, 0, 100, 100), db.Box(5000, 0, 5100, 100)
    activ = db.Box(1000, 0, 1200, 100)
    assert farthest(activ, [near, far]) == farthest(activ, [far, near])
    assert farthest(activ, [near, far])[0] == 1100 ** 2


def test_farthest_without_guards_is_none():
    assert farthest(db.Box(0, 0, 10, 10), []) is None


def test_box_distance():
    assert box_distance2(db.Box(0, 0, 10, 10), db.Box(40, 50, 60, 70)) == 30 ** 2 + 40 ** 2
    assert box_distance2(db.Box(0, 0, 10, 10), db.Box(5, 5, 60, 70)) == 0


def test_substrate_stripes_between_wells():
    wells = db.Region()
    wells.insert(db.Box(0, 1750, 100, 5810))
    wells.insert(db.Box(50, 9310, 100, 13370))
    assert substrate_stripes(wells) == [(-math.inf, 1750), (5810, 9310), (13370, math.inf)]


# guard taps binned by well and position

def test_bins_meet_at_edges_and_corners_only():
    boxes = [db.Box(0, 0, 100, 100), db.Box(100, 100, 200, 200), db.Box(201, 0, 300, 50), db.Box(60000, 0, 60100, 100)]
    bins = Bins(boxes)
    assert bins.meeting(db.Box(100, 0, 100, 0)) == boxes[:1]
    assert bins.meeting(db.Box(100, 100, 100, 100)) == boxes[:2]
    assert bins.meeting(db.Box(150, 0, 200, 50)) == []
    assert bins.meeting(db.Box(-10 ** 6, -10 ** 6, 10 ** 6, 10 ** 6)) == boxes
    assert Bins([]).meeting(db.Box(0, 0, 10, 10)) == []


def test_guards_leave_out_only_guards_that_cant_be_nearest():
    # fixed seed: guard taps spread over many squares, some boxes far from all of them
    draw = random.Random(11)
    for _ in range(150):
        def box(size, spread):
            x, y = draw.randrange(0, spread) * 5, draw.randrange(0, 200) * 5
            return db.Box(x, y, x + draw.randrange(0, size) * 5, y + draw.randrange(0, size) * 5)
        guards = [box(60, 5000) for _ in range(draw.randrange(1, 12))]
        activ = box(600, 5000)
        near = Guards(guards).around(activ)
        assert near and all(guard in guards for guard in near)
        bound = min(max(point_distance2(x, y, guard) for x in (activ.left, activ.right)
                        for y in (activ.bottom, activ.top)) for guard in guards)
        assert all(box_distance2(activ, guard) > bound for guard in guards if guard not in near)
        assert Guards(guards).farthest(activ) == farthest(activ, guards)


def test_binned_search_agrees_with_a_walk_over_every_grid_point():
    guards = [db.Box(0, 0, 300, 1270), db.Box(9000, 0, 9300, 1270), db.Box(40000, 0, 40300, 1270)]
    activ = db.Box(4000, 200, 7500, 900)
    assert Guards(guards).around(activ) == guards[:2]
    value, x, y = Guards(guards).farthest(activ)
    assert value == brute(activ, guards) == 4350 ** 2 and x == 4650


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_guard_past_the_first_reach_still_counts(order):
    # the guard on the left lies within one square of the box, the nearer one for its right end beyond
    left, right = db.Box(4800, 0, 5100, 1270), db.Box(17500, 0, 17800, 1270)
    guards = [(left, right)[index] for index in order]
    activ = db.Box(10000, 200, 12000, 900)
    assert sorted(Guards(guards).around(activ), key=lambda box: box.left) == [left, right]
    assert Guards(guards).farthest(activ)[0] == brute(activ, guards) == 6200 ** 2


def test_a_guard_far_in_x_is_never_counted():
    near, far = db.Box(0, 0, 300, 1270), db.Box(60000, 0, 60300, 1270)
    activ = db.Box(1000, 200, 1500, 900)
    assert Guards([near, far]).around(activ) == [near]
    assert Guards([far, near]).around(activ) == [near]


def layers(nwell=(), nmos=(), pmos=()):
    """Layers of Manhattan boxes: every transistor gets a gate across its Activ."""
    def region(boxes):
        found = db.Region()
        for box in boxes:
            found.insert(box)
        return found.merged()

    gates = [db.Box(box.left + 100, box.bottom - 130, box.left + 230, box.top + 130) for box in (*nmos, *pmos)]
    return Layers(region([*nmos, *pmos]), region(gates), region(pmos), region(nwell), db.Region(), db.Region())


def tie(kind, box):
    return SimpleNamespace(kind=kind, box=box)


# two NWell stripes with a substrate stripe between them, and one below
STRIPES = [db.Box(0, 1750, 80000, 5810), db.Box(0, 9310, 80000, 13370)]


def test_a_ptap_in_another_stripe_is_never_counted():
    nmos = db.Box(20000, 6500, 20500, 7000)
    below = tie("ptap", db.Box(20000, 150, 20300, 1420))
    own = tie("ptap", db.Box(29000, 6000, 29300, 7500))
    wells = Wells(layers(STRIPES, nmos=[nmos]))
    assert hr_tap(wells, [below]) == (None, (20250, 6750))
    assert hr_tap(wells, [below, own]) == (9000 ** 2, (20000, 6500))


def test_an_ntap_outside_an_l_shaped_nwell_is_never_counted():
    # the ntap's centre lies in the well's bounding box but not in the well
    well = [db.Box(0, 1750, 40000, 5810), db.Box(30000, 5810, 40000, 9000)]
    pmos = db.Box(1000, 2500, 1500, 3000)
    notch = tie("ntap", db.Box(5000, 7000, 5300, 8300))
    inside = tie("ntap", db.Box(31000, 7000, 31300, 8300))
    wells = Wells(layers(well, pmos=[pmos]))
    assert hr_tap(wells, [notch]) == (None, (1250, 2750))
    assert hr_tap(wells, [notch, inside])[0] == (31000 - 1000) ** 2 + (7000 - 2500) ** 2


@pytest.mark.parametrize("order", [(3000, 3005), (3005, 3000)])
def test_the_farthest_across_stripes_in_both_orders(order):
    # one nMOS in each substrate stripe, each with a ptap at its own distance
    low, middle = db.Box(20000, 500, 20500, 1000), db.Box(20000, 6500, 20500, 7000)
    guards = [tie("ptap", db.Box(20500 + order[0], 150, 20800 + order[0], 1420)),
              tie("ptap", db.Box(20500 + order[1], 6000, 20800 + order[1], 7500))]
    value, (x, y) = hr_tap(Wells(layers(STRIPES, nmos=[low, middle])), guards)
    assert value == (max(order) + 500) ** 2
    assert y == (500 if order[0] > order[1] else 6500)
