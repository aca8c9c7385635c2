import math

import pytest

from tahbias.errors import MeasurementError
from tahbias.worst import worst


def test_worst_in_both_orders():
    assert worst([1, 3], "max") == (1, 3.0)
    assert worst([3, 1], "max") == (0, 3.0)
    assert worst([1, 3], "min") == (0, 1.0)
    assert worst([3, 1], "min") == (1, 1.0)


def test_first_of_equal_values():
    assert worst([2.0, -1.0, -1.0], "min") == (1, -1.0)


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, math.nan], "max"), ([1.0], "mean")])
def test_bad_input_raises(values, sense):
    with pytest.raises(MeasurementError):
        worst(values, sense)
