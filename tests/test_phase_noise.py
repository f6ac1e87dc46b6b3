import math

import pytest

from lovat.phase_noise import pn_dbc, tank_impedance

BOLTZMANN = 1.380649e-23


def test_thermal_tank_matches_leeson():
    # a tank whose only noise is its own parallel resistance: L = (2kT / P) (f0 / (2 Q df))^2
    f0, q, capacitance, swing, temperature = 2.5e9, 8.0, 1.35e-12, 0.6, 300.0
    parallel = q / (2 * math.pi * f0 * capacitance)
    power = (swing / 2) ** 2 / 2 / parallel
    expected = 10 * math.log10(2 * BOLTZMANN * temperature / power * (f0 / (2 * q * 1e6)) ** 2)
    density = 4 * BOLTZMANN * temperature / parallel
    assert pn_dbc(density, f0, q, capacitance, swing) == pytest.approx(expected, abs=1e-9)


def test_twice_the_swing_is_six_db_lower_and_twice_the_offset_too():
    base = pn_dbc(4e-23, 2.5e9, 8, 1.35e-12, 0.6)
    assert base - pn_dbc(4e-23, 2.5e9, 8, 1.35e-12, 1.2) == pytest.approx(6.0206, abs=1e-3)
    assert base - pn_dbc(4e-23, 2.5e9, 8, 1.35e-12, 0.6, offset_hz=2e6) == pytest.approx(6.0206, abs=1e-3)


def test_impedance_is_one_over_twice_c_times_the_offset():
    assert tank_impedance(2.5e9, 8, 1.35e-12, 1e6) == pytest.approx(1 / (2 * 1.35e-12 * 2 * math.pi * 1e6))


@pytest.mark.parametrize("arguments", [(-1e-23, 2.5e9, 8, 1e-12, 0.6), (1e-23, 2.5e9, 8, 1e-12, 0.0),
                                       (1e-23, 2.5e9, 0, 1e-12, 0.6)])
def test_a_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        pn_dbc(*arguments)
