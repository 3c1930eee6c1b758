"""Loop gain against the second-order loop's closed form."""

import numpy as np
import pytest

from towlok import loop


def second_order_bandwidth(icp, kvco, r1, c1, divide=16):
    natural = np.sqrt(icp * 2 * np.pi * kvco / (2 * np.pi * divide * c1))
    damping = r1 * c1 * natural / 2
    a = 1 + 2 * damping ** 2
    return natural * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)


@pytest.mark.parametrize("icp, r1", [(300e-6, 5e3), (100e-6, 12e3)])
def test_second_order_loop_matches_closed_form(icp, r1):
    values = dict(icp=icp, kvco_hz_per_v=350e6, r1=r1, c1=80e-12, c2=1e-18, sampling_delay=False)
    bandwidth, _ = loop.bandwidth_and_peaking(**values)
    assert bandwidth == pytest.approx(second_order_bandwidth(icp, 350e6, r1, 80e-12), rel=0.01)


def test_sampling_delay_and_third_pole_raise_bandwidth_and_peaking():
    plain = dict(icp=300e-6, kvco_hz_per_v=350e6, r1=5e3, c1=80e-12, c2=2e-12, sampling_delay=False)
    full = dict(plain, r3=1.9e3, c3=0.7e-12, sampling_delay=True)
    bandwidth_plain, peaking_plain = loop.bandwidth_and_peaking(**plain)
    bandwidth_full, peaking_full = loop.bandwidth_and_peaking(**full)
    assert peaking_full > peaking_plain
    assert bandwidth_full == pytest.approx(8.12e6, rel=0.02)
    assert peaking_full == pytest.approx(0.72, abs=0.05)


def test_gain_doubles_with_pump_current():
    frequency = np.array([1e5, 1e6])
    one = loop.open_loop(frequency, icp=150e-6, kvco_hz_per_v=350e6, r1=5e3, c1=80e-12, c2=2e-12)
    two = loop.open_loop(frequency, icp=300e-6, kvco_hz_per_v=350e6, r1=5e3, c1=80e-12, c2=2e-12)
    assert np.abs(two / one) == pytest.approx([2, 2])


def test_a_loop_with_no_gain_fails():
    with pytest.raises(ValueError):
        loop.bandwidth_and_peaking(icp=1e-12, kvco_hz_per_v=1.0, r1=5e3, c1=80e-12, c2=2e-12)
