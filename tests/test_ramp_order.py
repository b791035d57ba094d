import math

import pytest

from benches import ramp_order


def test_differences_per_comparator_either_way_round():
    first = {1: 0.1085, -1: -0.1215}
    second = {1: 0.1080, -1: -0.1335}
    assert ramp_order.differences(first, second) == {1: pytest.approx(0.5e-3), -1: pytest.approx(12e-3)}
    assert ramp_order.differences(second, first) == {1: pytest.approx(0.5e-3), -1: pytest.approx(12e-3)}
    assert ramp_order.differences(first, first) == {1: 0.0, -1: 0.0}


@pytest.mark.parametrize("second", [{1: 0.108}, {1: 0.108, -1: math.nan}, {1: 0.108, -1: None}, {},
                                    {1: 0.108, -1: -0.12, 2: 0.0}])
def test_differences_refuse_missing_or_garbled_readings(second):
    with pytest.raises(ramp_order.BenchError):
        ramp_order.differences({1: 0.108, -1: -0.121}, second)
