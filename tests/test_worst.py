import pytest

from measure.worst import worst


@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_against_minimum(values):
    assert worst(values, minimum=2.0) == 3.0


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_worst_against_maximum(values):
    assert worst(values, maximum=5.0) == 4.0


@pytest.mark.parametrize("values", [[-8.0, 6.0], [6.0, -8.0]])
def test_worst_against_both_bounds(values):
    assert worst(values, minimum=-10.0, maximum=10.0) == -8.0


def test_no_values_raises():
    with pytest.raises(ValueError):
        worst([], minimum=0.0)
