import math

import numpy as np
import pytest

from benches.weight_draw import GROUPS, UNIT_SIGMA, drawn_weights


def test_weights_sum_to_the_side_less_its_dummy():
    weights = drawn_weights(3)
    for side in ("p", "n"):
        total = sum(value for name, value in weights.items() if name.startswith(f"weight_{side}_"))
        assert 0.99 < total < 1.0
    assert "weight_p_dummy" not in weights


def test_seeds_repeat_and_differ():
    assert drawn_weights(5) == drawn_weights(5)
    assert drawn_weights(5) != drawn_weights(6)


def test_spread_follows_the_unit_count():
    # relative spread of a group is the unit's sigma over the square root of its units
    draws = [drawn_weights(seed) for seed in range(400)]
    for name, units in (("a8", 128), ("a1", 1)):
        values = np.array([draw[f"weight_p_{name}"] for draw in draws]) * 512 / units
        expected = UNIT_SIGMA / math.sqrt(units)
        assert np.std(values) == pytest.approx(expected, rel=0.2)
    assert sum(GROUPS.values()) == 512
