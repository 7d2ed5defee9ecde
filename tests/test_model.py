import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from coepac import model, post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(0, 6, 241)


def one_pole(z0, tau, f=FREQUENCY):
    return z0 / (1 + 2j * math.pi * f * tau)


# transimpedance pole

def test_pole_of_a_single_pole():
    z0, tau, f3db = model.tia_pole(FREQUENCY, one_pole(25e6, 3.6e-6))
    assert z0 == pytest.approx(25e6, rel=1e-6)
    assert tau == pytest.approx(3.6e-6, rel=2e-3)
    assert f3db == pytest.approx(1 / (2 * math.pi * 3.6e-6), rel=2e-3)


def test_pole_of_two_poles_keeps_the_3db_point():
    # a response with two equal poles falls 3 dB at sqrt(sqrt(2) - 1) / (2 pi tau)
    tau = 2e-6
    response = 17e6 / (1 + 2j * math.pi * FREQUENCY * tau) ** 2
    _, fitted, f3db = model.tia_pole(FREQUENCY, response)
    assert f3db == pytest.approx(math.sqrt(math.sqrt(2) - 1) / (2 * math.pi * tau), rel=2e-3)
    assert fitted == pytest.approx(1 / (2 * math.pi * f3db), rel=1e-9)


def test_pole_rejects_a_negative_transimpedance():
    with pytest.raises(ValueError, match="not positive"):
        model.tia_pole(FREQUENCY, -one_pole(25e6, 3.6e-6))


def test_pole_needs_the_3db_point_in_the_sweep():
    with pytest.raises(ValueError, match="never falls 3 dB"):
        model.tia_pole(FREQUENCY[:100], one_pole(25e6, 3.6e-6, FREQUENCY[:100]))


def test_pole_rejects_a_gap():
    response = one_pole(25e6, 3.6e-6)
    response[50] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        model.tia_pole(FREQUENCY, response)


def test_pole_rejects_mismatched_lengths():
    with pytest.raises(ValueError, match="points"):
        model.tia_pole(FREQUENCY, one_pole(25e6, 3.6e-6)[:-1])


# command step

def step_record(amplitude=10e-3, tau=21e-6, at=5e-6, stop=250e-6, base=1.4):
    t = np.linspace(0, stop, 1251)
    return t, base + amplitude * (1 - np.exp(-np.clip(t - at, 0, None) / tau))


@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_step_pole_finds_amplitude_and_time_constant(amplitude):
    t, clamp = step_record(amplitude=amplitude)
    fitted, tau = model.step_pole(t, clamp, 5e-6, 1.4)
    assert fitted == pytest.approx(amplitude, rel=1e-4)
    assert tau == pytest.approx(21e-6, rel=1e-4)


def test_step_pole_tells_a_slower_pole():
    t, clamp = step_record(tau=42e-6)
    assert model.step_pole(t, clamp, 5e-6, 1.4)[1] == pytest.approx(42e-6, rel=1e-4)


def test_step_pole_needs_the_record_to_outlast_the_pole():
    t, clamp = step_record(tau=200e-6)
    with pytest.raises(ValueError, match="no pole fits"):
        model.step_pole(t, clamp, 5e-6, 1.4)


def test_step_pole_rejects_a_flat_record():
    t, _ = step_record()
    with pytest.raises(ValueError, match="does not move"):
        model.step_pole(t, np.full(t.size, 1.4), 5e-6, 1.4)


def test_step_pole_rejects_time_that_runs_back():
    t, clamp = step_record()
    t[600] = t[598]
    with pytest.raises(ValueError, match="does not increase"):
        model.step_pole(t, clamp, 5e-6, 1.4)


# noise

NOISE_F = np.logspace(0, 5, 51)
ELECTRODE = 10e-12


def spectrum(current=26e-15, current_corner=14.0, voltage=74e-9, voltage_corner=3800.0, capacitance=ELECTRODE):
    omega = 2 * math.pi * NOISE_F
    power = current**2 * (1 + current_corner / NOISE_F) + (omega * capacitance) ** 2 * voltage**2 * (1 + voltage_corner / NOISE_F)
    return np.sqrt(power)


def test_current_noise_from_the_run_without_the_electrode():
    # the small capacitance left at in still shows the voltage noise at high frequency
    white, corner = model.current_noise(NOISE_F, spectrum(capacitance=0.2e-12))
    assert white == pytest.approx(26e-15, rel=1e-3)
    assert corner == pytest.approx(14.0, rel=1e-2)


def test_voltage_noise_from_what_the_electrode_adds():
    white, corner = model.voltage_noise(NOISE_F, spectrum(), 26e-15, 14.0, ELECTRODE)
    assert white == pytest.approx(74e-9, rel=1e-3)
    assert corner == pytest.approx(3800.0, rel=1e-2)


def test_voltage_noise_scales_with_the_capacitance_given():
    white, _ = model.voltage_noise(NOISE_F, spectrum(), 26e-15, 14.0, 2 * ELECTRODE)
    assert white == pytest.approx(37e-9, rel=1e-3)


def test_voltage_noise_needs_noise_above_the_current_noise():
    with pytest.raises(ValueError, match="no white voltage noise"):
        model.voltage_noise(NOISE_F, spectrum(voltage=0), 26e-15, 14.0, ELECTRODE)


def test_current_noise_needs_the_band():
    with pytest.raises(ValueError, match="fewer than"):
        model.current_noise(NOISE_F[42:], spectrum()[42:])


def test_noise_rejects_a_negative_density_weight():
    density = spectrum()
    density[20] = 0
    with pytest.raises(ValueError, match="weight"):
        model.voltage_noise(NOISE_F, density, 26e-15, 14.0, ELECTRODE)


# wake-up

def wake_record(tau=5e-6, at=5e-6, stop=80e-6, swing=0.25):
    t = np.linspace(0, stop, 3201)
    return t, swing * (1 - np.exp(-np.clip(t - at, 0, None) / tau))


def test_settling_pole_of_an_exponential():
    t, reading = wake_record()
    tau, swing = model.settling_pole(t, reading, 5e-6)
    assert tau == pytest.approx(5e-6, rel=1e-2)
    assert swing == pytest.approx(0.25, rel=1e-4)


def test_settling_pole_reads_a_ringing_tail_as_slower():
    t, reading = wake_record()
    after = np.clip(t - 5e-6, 0, None)
    reading = reading + 0.1 * np.sin(2 * math.pi * after / 30e-6) * np.exp(-after / 15e-6)
    tau, _ = model.settling_pole(t, reading, 5e-6)
    assert tau > 10e-6


def test_settling_pole_rejects_a_signal_that_does_not_settle():
    t, reading = wake_record(tau=30e-6)
    with pytest.raises(ValueError, match="not settled"):
        model.settling_pole(t, reading, 5e-6)


def test_settling_pole_rejects_a_start_outside_the_record():
    t, reading = wake_record()
    with pytest.raises(ValueError, match="not inside"):
        model.settling_pole(t, reading, 90e-6)


def test_settling_pole_rejects_a_flat_signal():
    t, _ = wake_record()
    with pytest.raises(ValueError, match="does not move"):
        model.settling_pole(t, np.zeros(t.size), 5e-6)


def test_wake_delay_from_the_sequencer():
    assert model.wake_delay((CASES / "sequencer_counts.sv").read_text()) == pytest.approx(18.5e-6)


def test_wake_delay_needs_the_counts():
    with pytest.raises(ValueError, match="BIAS_MIN_CYCLES"):
        model.wake_delay("localparam int SYNC_STAGES = 2;\n")


# mDAC gain

def test_dac_gain_through_the_origin():
    codes = np.array([64, 143, 256])
    assert model.dac_gain(codes, 0.998 * codes / 512) == pytest.approx(0.998, rel=1e-9)


def test_dac_gain_rejects_a_gain_of_the_wrong_sign():
    with pytest.raises(ValueError, match="positive"):
        model.dac_gain([64, 143], [-0.125, -0.279])


def test_dac_gain_rejects_missing_gains():
    with pytest.raises(ValueError, match="equal"):
        model.dac_gain([64, 143, 256], [0.125, 0.279])


def test_dac_fit_error_of_one_code_off_the_line():
    codes = np.array([64, 143, 256])
    gains = 0.998 * codes / 512
    assert model.dac_fit_error(codes, gains, 0.998) == pytest.approx(0, abs=1e-9)
    gains[1] *= 1.02
    assert model.dac_fit_error(codes, gains, 0.998) == pytest.approx(2.0, rel=1e-9)
    assert model.dac_fit_error(codes, 2 * 0.998 * codes / 512, 0.998) == pytest.approx(100, rel=1e-9)


def test_dac_fit_error_takes_the_larger_departure_in_either_order():
    codes = np.array([64, 256])
    low_first = np.array([0.97, 1.01]) * codes / 512
    high_first = np.array([1.01, 0.97]) * codes / 512
    assert model.dac_fit_error(codes, low_first, 1.0) == pytest.approx(3.0, rel=1e-9)
    assert model.dac_fit_error(codes, high_first, 1.0) == pytest.approx(3.0, rel=1e-9)


def test_dac_fit_error_rejects_garbled_input():
    with pytest.raises(ValueError, match="equal"):
        model.dac_fit_error([64, 143, 256], [0.125, 0.279], 1.0)
    with pytest.raises(ValueError, match="finite"):
        model.dac_fit_error([64, 143], [0.125, float("nan")], 1.0)
    with pytest.raises(ValueError, match="positive"):
        model.dac_fit_error([64, 143], [0.125, 0.279], 0.0)


def test_code_for_70_percent():
    assert model.code_for(25.0e6) == 143
    assert model.code_for(33.2256e6) == 108
    assert model.code_for(16.9802e6) == 211
    with pytest.raises(ValueError, match="gives code"):
        model.code_for(1e6)


def test_alpha_max():
    assert model.alpha_max(3.56e-6) == pytest.approx(0.8807, abs=1e-4)


def test_best_line_of_a_curve():
    current = np.linspace(-20e-9, 20e-9, 41)
    residual = model.best_line(current, 25e6 * current + 1e13 * current**2)
    # the line through a parabola sits at its mean, so the ends are off by the rest
    expected = 1e13 * (np.max(current**2) - np.mean(current**2)) / (25e6 * 20e-9)
    assert np.max(np.abs(residual)) == pytest.approx(expected, rel=1e-6)
    assert np.max(np.abs(model.best_line(current, 25e6 * current))) < 1e-12


# the model itself

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(ROOT, folder)
    return folder


def card(folder, **changes):
    parameters = {"z": 25e6, "tau_z": 3.6e-6, "g_dac": 1.0, "tau_cmd": 1e-9, "rf_noise": 26e-15, "rf_noise_corner": 14.0,
                  "en_white": 74e-9, "en_flicker": 3800.0, "wake_delay": 18.5e-6, "wake_tau": 5e-6}
    model.write_card(folder, "test", parameters | changes)


@pytest.mark.parametrize("code, alpha", [(143, 0.6982), (102, 0.4980)])
def test_model_step_follows_the_compensated_membrane(compiled, code, alpha):
    # with tau_z and tau_cmd small the membrane settles with (1 - alpha) tau_a
    card(compiled, tau_z=1e-9)
    figures = model.model_step(compiled, code)
    assert figures["tau_membrane_us"] == pytest.approx((1 - alpha) * 1000, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_model_noise_densities(compiled):
    card(compiled)
    frequency, density = model.model_noise(compiled)
    omega = 2 * math.pi * frequency
    expected = np.sqrt(26e-15**2 * (1 + 14 / frequency) + (omega * ELECTRODE * 74e-9) ** 2 * (1 + 3800 / frequency))
    inside = frequency <= 10e3
    assert np.allclose(density[inside], expected[inside], rtol=0.01)


def test_model_wakes_after_the_delay(compiled):
    card(compiled)
    wake = model.model_wake(compiled, 1.2)
    assert wake == pytest.approx(18.5 + 5 * math.log(100), rel=0.03)


def test_model_rests_in_power_down(compiled):
    card(compiled)
    deck = model.model_deck("power-down", ["Vcmd vcmd_source 0 1.5", "Vcode code 0 143", "Vpd pd 0 1.2"],
                            ["Itest 0 in dc 10n"], ["op", "print v(imon) v(in)"])
    (compiled / "rest.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rest.sp"], cwd=compiled, capture_output=True, text=True)
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("v("))
    assert float(values["v(imon)"]) == pytest.approx(1.4, abs=1e-6)
    assert float(values["v(in)"]) == pytest.approx(1.5, abs=1e-6)


def test_compensation_record_of_the_model_is_read(compiled):
    card(compiled, tau_z=1e-9)
    model.model_step(compiled, 143)
    table = post.read_table(compiled / "model_compensation.txt", "time")
    assert {"v(membrane)", "v(vcmd)"} <= set(table)
