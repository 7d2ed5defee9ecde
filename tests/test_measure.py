import math

import numpy as np
import pytest

from coepac import measure

TAU = 300e-6
T0 = 1e-3
ZETA = 0.5
OVERSHOOT = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2))


def rc_step(tau=TAU, end=6e-3, points=12001):
    t = np.linspace(0, end, points)
    y = np.where(t > T0, 1 - np.exp(-(t - T0) / tau), 0.0)
    return t, y


def second_order_step(end=3e-3, points=30001):
    t = np.linspace(0, end, points)
    omega = 2 * math.pi * 5e3
    damped = omega * math.sqrt(1 - ZETA**2)
    x = np.clip(t - T0, 0, None)
    y = 1 - np.exp(-ZETA * omega * x) / math.sqrt(1 - ZETA**2) * np.sin(damped * x + math.acos(ZETA))
    return t, y


def log_grid():
    return np.logspace(0, 5, 101)


# crossing_time

def test_crossing_rising_and_falling():
    t = np.linspace(0, 4, 401)
    y = np.sin(2 * math.pi * t / 4)
    assert measure.crossing_time(t, y, 0.5, 0, 1) == pytest.approx(1 / 3, rel=1e-3)
    assert measure.crossing_time(t, y, 0.5, 0, -1) == pytest.approx(5 / 3, rel=1e-3)
    assert measure.crossing_time(t, y, -0.5, 0, -1) == pytest.approx(7 / 3, rel=1e-3)


def test_crossing_after_skips_earlier_edge():
    t = np.linspace(0, 8, 801)
    y = np.sin(2 * math.pi * t / 4)
    assert measure.crossing_time(t, y, 0.5, 1, 1) == pytest.approx(4 + 1 / 3, rel=1e-3)


def test_crossing_interpolates_between_points():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 0.0, 4.0])
    assert measure.crossing_time(t, y, 1.0, 0, 1) == pytest.approx(1.25)


def test_crossing_missing_raises():
    t, y = rc_step()
    with pytest.raises(ValueError, match="no falling crossing"):
        measure.crossing_time(t, y, 0.5, 0, -1)
    with pytest.raises(ValueError):
        measure.crossing_time(t, y, 1.5, 0, 1)


# step_time_constant

def test_rc_time_constant_rising():
    t, y = rc_step()
    assert measure.step_time_constant(t, y, T0, 0, 1) == pytest.approx(TAU, rel=0.005)


def test_rc_time_constant_falling():
    t, y = rc_step()
    assert measure.step_time_constant(t, 1 - y, T0, 1, 0) == pytest.approx(TAU, rel=0.005)


def test_rc_time_constant_offset_and_scale():
    t, y = rc_step()
    assert measure.step_time_constant(t, 1.2 - 0.05 * y, T0, 1.2, 1.15) == pytest.approx(TAU, rel=0.005)


def test_rc_time_constant_uneven_grid():
    generator = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(generator.uniform(0.1e-6, 1e-6, 12000))))
    y = np.where(t > T0, 1 - np.exp(-(t - T0) / TAU), 0.0)
    assert measure.step_time_constant(t, y, T0, 0, 1) == pytest.approx(TAU, rel=0.005)


def test_doubled_time_constant_is_not_taken_for_original():
    t, y = rc_step(tau=2 * TAU)
    value = measure.step_time_constant(t, y, T0, 0, 1)
    assert value == pytest.approx(2 * TAU, rel=0.005)
    assert abs(value - TAU) > 0.005 * TAU


def test_half_fraction():
    t, y = rc_step()
    assert measure.step_time_constant(t, y, T0, 0, 1, fraction=0.5) == pytest.approx(TAU * math.log(2), rel=0.005)


def test_time_constant_never_reached_raises():
    t, y = rc_step()
    with pytest.raises(ValueError, match="never reaches"):
        measure.step_time_constant(t, 0.5 * y, T0, 0, 1)
    with pytest.raises(ValueError):
        measure.step_time_constant(t, y, T0, 0, -1)


# overshoot_pct

def test_overshoot_second_order_rising():
    t, y = second_order_step()
    assert measure.overshoot_pct(t, y, T0, 0, 1) == pytest.approx(OVERSHOOT, abs=0.3)
    assert OVERSHOOT == pytest.approx(16.3, abs=0.05)


def test_overshoot_second_order_falling():
    t, y = second_order_step()
    assert measure.overshoot_pct(t, 1.5 - 2 * y, T0, 1.5, -0.5) == pytest.approx(OVERSHOOT, abs=0.3)


def test_overshoot_uses_step_size():
    t, y = second_order_step()
    assert measure.overshoot_pct(t, 0.2 + 0.05 * y, T0, 0.2, 0.25) == pytest.approx(OVERSHOOT, abs=0.3)


def test_overshoot_rc_is_zero():
    t, y = rc_step()
    assert measure.overshoot_pct(t, y, T0, 0, 1) == 0
    assert measure.overshoot_pct(t, 1 - y, T0, 1, 0) == 0


def test_overshoot_ignores_excursion_before_step():
    t, y = rc_step()
    y = y.copy()
    y[(t > 0.2e-3) & (t < 0.3e-3)] = 1.5
    assert measure.overshoot_pct(t, y, T0, 0, 1) == 0


# settling_time

def test_settling_rc_rising():
    t, y = rc_step()
    assert measure.settling_time(t, y, T0, 1, 0.01) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_rc_falling():
    t, y = rc_step()
    assert measure.settling_time(t, 2 - 0.5 * y, T0, 1.5, 0.005) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settling_second_order_takes_last_exit():
    t, y = second_order_step(end=5e-3)
    value = measure.settling_time(t, y, T0, 1, 0.163 / 2)
    # the first peak is outside the band, so settling comes after it
    peak_time = math.pi / (2 * math.pi * 5e3 * math.sqrt(1 - ZETA**2))
    assert value > peak_time


def test_settling_already_inside_is_zero():
    t = np.linspace(0, 1, 101)
    assert measure.settling_time(t, np.full(101, 1.001), 0.2, 1, 0.01) == 0


def test_settling_not_settled_raises():
    t, y = rc_step(end=T0 + 3 * TAU, points=3001)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(t, y, T0, 1, 0.01)


def test_settling_late_disturbance_raises():
    t, y = rc_step()
    y = y.copy()
    y[t > 5.8e-3] += 0.05
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(t, y, T0, 1, 0.01)


# integrated_rms and density_at

def test_white_noise():
    f = log_grid()
    density = np.full(f.size, 10e-15)
    value = measure.integrated_rms(f, density, 10, 10e3)
    assert value == pytest.approx(10e-15 * math.sqrt(9990), rel=0.005)


def test_flicker_noise():
    f = log_grid()
    density = 1e-12 / np.sqrt(f)
    value = measure.integrated_rms(f, density, 10, 10e3)
    assert value == pytest.approx(1e-12 * math.sqrt(math.log(1000)), rel=0.005)


def test_band_edges_between_grid_points():
    f = np.logspace(0, 5, 23)
    density = 1e-12 / np.sqrt(f)
    value = measure.integrated_rms(f, density, 10, 10e3)
    assert value == pytest.approx(1e-12 * math.sqrt(math.log(1000)), rel=0.005)


def test_grid_must_cover_band():
    f = np.logspace(1.5, 5, 71)
    with pytest.raises(ValueError, match="does not cover"):
        measure.integrated_rms(f, np.full(f.size, 1e-14), 10, 10e3)
    f = np.logspace(0, 3.9, 79)
    with pytest.raises(ValueError, match="does not cover"):
        measure.integrated_rms(f, np.full(f.size, 1e-14), 10, 10e3)


def test_grid_ending_a_few_ppm_short_is_accepted():
    f = np.logspace(1, 4, 61)
    f[-1] *= 1 - 1e-8
    value = measure.integrated_rms(f, np.full(f.size, 10e-15), 10, 10e3)
    assert value == pytest.approx(10e-15 * math.sqrt(9990), rel=0.005)


def test_density_at_interpolates_log_log():
    f = np.array([100.0, 10e3])
    density = np.array([1e-12, 1e-13])
    assert measure.density_at(f, density, 1e3) == pytest.approx(math.sqrt(1e-12 * 1e-13), rel=1e-9)


# average

def test_average_weights_uneven_steps():
    t = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    y = 3 * t
    assert measure.average(t, y, 0, 2) == pytest.approx(3.0)
    assert measure.average(t, y, 0.05, 1.5) == pytest.approx(3 * 0.775)


def test_average_window_outside_record_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="not inside"):
        measure.average(t, t, -0.1, 0.5)


# input checks

@pytest.mark.parametrize(
    "call",
    [
        lambda t, y: measure.crossing_time(t, y, 0.5, 0, 1),
        lambda t, y: measure.step_time_constant(t, y, 0, 0, 1),
        lambda t, y: measure.overshoot_pct(t, y, 0, 0, 1),
        lambda t, y: measure.settling_time(t, y, 0, 1, 0.01),
        lambda t, y: measure.integrated_rms(t + 1, y, 2, 5),
    ],
)
def test_inputs_are_checked(call):
    t = np.linspace(0, 9, 10)
    y = np.linspace(0, 1, 10)
    with pytest.raises(ValueError, match="points"):
        call(t, y[:-1])
    with pytest.raises(ValueError, match="not finite"):
        call(t, np.where(t == 5, np.nan, y))
    with pytest.raises(ValueError, match="not increasing"):
        call(np.where(t == 5, 3, t), y)


def test_bad_direction_raises():
    t, y = rc_step()
    with pytest.raises(ValueError, match="direction"):
        measure.crossing_time(t, y, 0.5, 0, 0)
