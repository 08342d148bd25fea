import math
import random

import klayout.db as db
import pytest

from ubrik.harden import box_distance2, farthest, point_distance2, substrate_stripes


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
