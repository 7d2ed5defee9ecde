import math

import numpy as np
import pytest

from coepac import pipette


def one_pole(frequency, low, corner):
    return low / (1 + 1j * frequency / corner)


def test_transfer_reads_the_dc_level_and_the_corner():
    frequency = np.logspace(0, 6, 121)
    low, tau = pipette.transfer(frequency, one_pole(frequency, 25e6, 40e3))
    assert low == pytest.approx(25e6, rel=1e-6)
    assert tau == pytest.approx(1 / (2 * math.pi * 40e3), rel=0.01)


def test_transfer_refuses_a_dead_output():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(pipette.TrimError):
        pipette.transfer(frequency, np.zeros(frequency.size, dtype=complex))


def test_capacitance_of_a_known_load():
    frequency = np.logspace(0, 6, 121)
    impedance = one_pole(frequency, 25e6, 40e3)
    v_in = np.full(frequency.size, 0.9 * np.exp(0.1j))
    imon = impedance * (-2j * np.pi * frequency * 10.3e-12) * v_in
    assert pipette.capacitance(frequency, imon, v_in, frequency, impedance) == pytest.approx(10.3e-12, rel=1e-3)
    # the transimpedance may come from a sweep of its own
    other = np.logspace(0, 6, 241)
    assert pipette.capacitance(frequency, imon, v_in, other, one_pole(other, 25e6, 40e3)) == pytest.approx(10.3e-12, rel=2e-3)


def test_charge_of_an_exponential_transient():
    t = np.linspace(0, 200e-6, 20001)
    step, tau, total, z = 50e-6, 4e-6, 50e-15, 25e6
    current = np.where(t >= step, total / tau * np.exp(-(t - step) / tau), 0)
    imon = 1.4 + z * current
    assert pipette.charge(t, imon, step, 100e-6, z) == pytest.approx(total, rel=1e-3)
    assert pipette.charge(t, imon, step, tau, z, tail=tau) == pytest.approx(
        total * (1 - math.exp(-1)) - total / tau * (math.exp(-1) - math.exp(-2)) * tau, rel=1e-2)


def test_charge_leaves_out_the_steady_current():
    t = np.linspace(0, 200e-6, 20001)
    step, tau, total, z, seal = 50e-6, 4e-6, 50e-15, 25e6, 10e-12
    current = np.where(t >= step, total / tau * np.exp(-(t - step) / tau) + seal, 0)
    assert pipette.charge(t, 1.4 + z * current, step, 100e-6, z) == pytest.approx(total, rel=1e-3)


def test_charge_needs_the_record_before_the_step():
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(ValueError):
        pipette.charge(t, np.full(t.size, 1.4), 5e-6, 20e-6, 25e6)


@pytest.mark.parametrize("low, high, code", [(-10.0, -2.5, 171), (10.0, 2.5, 171), (-4.0, 4.0, 64), (-10.0, -9.0, 255),
                                             (10.0, 20.0, 0)])
def test_zero_code(low, high, code):
    assert pipette.zero_code(low, high) == code


def test_zero_code_refuses_a_flat_line():
    with pytest.raises(pipette.TrimError):
        pipette.zero_code(3.0, 3.0)
