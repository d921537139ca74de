import numpy as np
import pytest

from measure.threshold import threshold


def bisect(true_threshold, low=-8.0, high=8.0, steps=14):
    inputs, decisions = [], []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        decision = int(middle > true_threshold)
        inputs.append(middle)
        decisions.append(decision)
        if decision:
            high = middle
        else:
            low = middle
    return inputs, decisions


@pytest.mark.parametrize("true_threshold", [-3.3, 0.7, 5.1])
def test_bisection_recovers_a_known_threshold(true_threshold):
    estimate, width = threshold(*bisect(true_threshold))
    assert width <= 16 / 2 ** 14 + 1e-12
    assert estimate == pytest.approx(true_threshold, abs=1e-3)


def test_order_of_pairs_does_not_matter():
    inputs, decisions = bisect(1.25)
    forward = threshold(inputs, decisions)
    backward = threshold(inputs[::-1], decisions[::-1])
    assert forward == pytest.approx(backward)


def test_swapped_decision_polarity_is_caught():
    inputs, decisions = bisect(1.25)
    with pytest.raises(ValueError):
        threshold(inputs, [1 - d for d in decisions])


@pytest.mark.parametrize("inputs, decisions", [
    ([0.1, 0.2], [1]),
    ([], []),
    ([0.1, 0.2], [0, 2]),
    ([0.1, 0.2], [1, 1]),
    ([0.1, float("nan")], [0, 1]),
])
def test_bad_inputs_raise(inputs, decisions):
    with pytest.raises(ValueError):
        threshold(np.array(inputs), np.array(decisions))


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [3, 0, 5, 1, 4, 2]])
def test_closest_pair_across_the_threshold_is_used(order):
    inputs = np.array([-2.0, -0.7, -0.5, 0.3, 1.1, 2.0])
    decisions = np.array([0, 0, 0, 1, 1, 1])
    estimate, width = threshold(inputs[order], decisions[order])
    assert estimate == pytest.approx(-0.1)
    assert width == pytest.approx(0.8)


def test_boolean_decisions_are_accepted():
    inputs, decisions = bisect(-2.2)
    estimate, _ = threshold(inputs, np.array(decisions, dtype=bool))
    assert estimate == pytest.approx(-2.2, abs=1e-3)


def test_one_wrong_decision_inside_the_range_raises():
    inputs = [-1.0, -0.2, 0.1, 0.4, 1.0]
    with pytest.raises(ValueError, match="inconsistent"):
        threshold(inputs, [0, 1, 0, 1, 1])
