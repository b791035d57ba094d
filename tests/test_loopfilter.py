import pytest

from model import loopfilter

# Known answers of the plan's first filter (Rowvane design review, R1)
FIRST_CUT = dict(resistance=11e3, c1=27e-12, kvco_over_n=212.5e6, pump_current=10e-6)


def test_third_order_first_cut():
    bandwidth, peaking = loopfilter.bandwidth_and_peaking(c2=1.8e-12, **FIRST_CUT)
    assert bandwidth == pytest.approx(5.30e6, abs=0.02e6)
    assert peaking == pytest.approx(1.18, abs=0.02)


def test_second_order_first_cut():
    bandwidth, peaking = loopfilter.bandwidth_and_peaking(c2=0.0, **FIRST_CUT)
    assert bandwidth == pytest.approx(4.24e6, abs=0.02e6)
    assert peaking == pytest.approx(0.81, abs=0.02)


def test_gain_doubling_is_seen():
    single, _ = loopfilter.bandwidth_and_peaking(c2=0.0, **FIRST_CUT)
    doubled, _ = loopfilter.bandwidth_and_peaking(c2=0.0, **{**FIRST_CUT, "pump_current": 20e-6})
    assert doubled / single == pytest.approx(1.9, abs=0.15)


def test_delay_lowers_phase_margin():
    _, without = loopfilter.bandwidth_and_peaking(c2=1.2e-12, resistance=9.5e3, c1=50e-12,
                                                  kvco_over_n=212.5e6, pump_current=10e-6)
    _, with_delay = loopfilter.bandwidth_and_peaking(c2=1.2e-12, resistance=9.5e3, c1=50e-12,
                                                     kvco_over_n=212.5e6, pump_current=10e-6, delay=2e-9)
    assert with_delay > without


def test_chosen_filter_over_spread():
    # Ring gain 0.8 to 1.2 times nominal at each passive corner, Ip following 1/R
    worst_peaking, bandwidths = 0.0, []
    for scale in (0.8, 1.0, 1.2):
        for gain in (0.8, 1.2):
            bandwidth, peaking = loopfilter.bandwidth_and_peaking(
                9.5e3 * scale, 50e-12 * scale, 1.2e-12 * scale, 212.5e6 * gain, 10e-6 / scale, delay=2e-9)
            bandwidths.append(bandwidth)
            worst_peaking = max(worst_peaking, peaking)
    assert 3e6 <= min(bandwidths) and max(bandwidths) <= 6e6
    assert worst_peaking <= 1.5


def test_zero_and_pole():
    zero, pole = loopfilter.zero_and_pole(9.5e3, 50e-12, 1.2e-12)
    assert zero == pytest.approx(0.335e6, rel=0.01)
    assert pole == pytest.approx(14.3e6, rel=0.01)


@pytest.mark.parametrize("bad", [dict(resistance=-1.0), dict(c1=0.0), dict(pump_current=0.0)])
def test_bad_values_fail(bad):
    values = dict(FIRST_CUT, c2=1.8e-12)
    values.update(bad)
    with pytest.raises(ValueError):
        loopfilter.bandwidth_and_peaking(**values)
