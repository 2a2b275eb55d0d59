import math
import os
import subprocess
import sys

import numpy as np
import pytest

from lepca import model, modelbench
from lepca.measure import BOLTZMANN, ELECTRON, MeasureError

KT = BOLTZMANN * 300.15
CB = 0.67e-12
CF = 20e-15


def column(amplifier, **changes):
    values = dict(amplifier=amplifier, cf=CF, c_input=CB, c_photodiode=15e-15, r_reset=1e3,
                  r_access=2e3, r_gate=3e3, c_hold=1.5e-12)
    values.update(changes)
    return model.Column(**values)


# NOISE INTEGRATOR
@pytest.mark.parametrize("resistance", [1.0, 1e2, 1e4, 1e6, 1e8, 1e10])
def test_rc_integrates_to_kt_over_c_for_any_resistance(resistance):
    capacitance = 1e-12
    f = model.sweep()
    density = 4 * KT * resistance / (1 + (2 * math.pi * f * resistance * capacitance) ** 2)
    assert model.integrate(f, density) == pytest.approx(KT / capacitance, rel=1e-3)


def test_sweep_is_fixed():
    assert np.array_equal(model.sweep(), model.sweep())


def test_integrator_rejects_bad_input():
    with pytest.raises(MeasureError):
        model.integrate([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        model.integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        model.integrate([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(MeasureError):
        model.integrate([1.0, 2.0], [1.0, float("nan")])


# RESET LIMITS
def test_slow_amplifier_without_cds_leaves_the_bitline_kt_c():
    slow = model.Amplifier(dc_gain=1e4, unity_hz=100.0)
    reset = model.noise(column(slow), cds=False).reset_e
    assert reset == pytest.approx(math.sqrt(KT * (CB + CF)) / ELECTRON, rel=0.01)
    assert reset == pytest.approx(330, rel=0.03)


def test_fast_amplifier_leaves_the_kt_cf_scale():
    fast = model.Amplifier(dc_gain=1e6, unity_hz=1e15)
    reset = model.noise(column(fast), cds=False).reset_e
    assert reset == pytest.approx(math.sqrt(KT * CF) / ELECTRON, rel=0.01)
    assert reset == pytest.approx(57, rel=0.03)


def test_frozen_charge_cancels_with_cds():
    slow = model.Amplifier(dc_gain=1e4, unity_hz=1e6, white_v2_hz=1e-17)
    with_cds = model.noise(column(slow, sample_delay_s=650e-9), cds=True)
    without = model.noise(column(slow, sample_delay_s=650e-9), cds=False)
    assert without.read_noise_e > without.reset_e > 330
    assert with_cds.read_noise_e < 0.25 * without.read_noise_e


# SAMPLES
def test_white_sample_noise_matches_single_pole_closed_form():
    white = 1e-17
    gbw = 1e8
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=gbw, white_v2_hz=white)
    quiet = column(amplifier, r_gate=1e-9, c_hold=1e-6)
    beta = quiet.beta()
    expected = white / beta ** 2 * beta * gbw * math.pi / 2 + KT / 1e-6
    f = model.sweep()
    assert model.integrate(f, model.sample_density(quiet, f)) == pytest.approx(expected, rel=0.01)
    electrons = math.sqrt(expected) * CF / ELECTRON
    assert model.noise(quiet).reset_sample_e == pytest.approx(electrons, rel=0.01)


def test_cds_adds_white_noise_of_two_samples():
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, white_v2_hz=1e-17)
    result = model.noise(column(amplifier, sample_delay_s=650e-9))
    assert result.samples_cds_e == pytest.approx(math.sqrt(2) * result.reset_sample_e, rel=0.01)


def test_cds_cancels_slow_flicker_noise():
    # white noise adds by sqrt(2), flicker noise below 1/(2 pi delay) cancels
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, flicker_v2=1e-12)
    result = model.noise(column(amplifier, r_gate=1e-9, c_hold=1e-6, sample_delay_s=650e-9))
    assert result.samples_cds_e < 0.7 * result.reset_sample_e


def test_input_current_noise_reads_as_charge_on_cf():
    f_table = (1.0, 1e12)
    current = 1e-28
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, current_table=(f_table, (current, current)))
    quiet = column(amplifier, r_gate=1e-9, c_hold=1e-6)
    f = np.array([1e3, 1e4])
    held = model.sample_density(quiet, f) - 4 * KT * 1e-9
    assert held == pytest.approx(current / (2 * math.pi * f * CF) ** 2, rel=0.01)


def test_input_current_on_a_held_reference_partly_cancels():
    # the same current lifts bl and the held input, so vo sees (1/C_tot - 1/C_held)
    f_table = (1.0, 1e12)
    current = 1e-28
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, current_table=(f_table, (current, current)))
    total = CF + CB
    f = np.array([1e3, 1e4])
    for held, share in ((2 * total, 0.25), (4 * total, 0.5625), (total, 0.0)):
        quiet = column(amplifier, r_gate=1e-9, c_hold=1e-6, c_held=held)
        density = model.sample_density(quiet, f) - 4 * KT * 1e-9
        assert density == pytest.approx(share * current / (2 * math.pi * f * CF) ** 2, rel=0.01, abs=1e-30)


def test_photodiode_follows_the_held_reference():
    # inside the loop's bandwidth bl follows the held input, which the current lifts by
    # i / (jw C_held), while the same current on bl itself is held down by the loop
    f_table = (1.0, 1e12)
    current = 1e-28
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, current_table=(f_table, (current, current)))
    f = np.array([1e3, 1e4])
    switch = 4 * KT * 2e3
    held = column(amplifier, c_held=2e-12)
    assert model.photodiode_density(held, f) - switch == pytest.approx(
        current / (2 * math.pi * f * 2e-12) ** 2, rel=0.01)
    source = column(amplifier)
    assert np.all(model.photodiode_density(source, f) - switch
                  < 1e-3 * current / (2 * math.pi * f * 2e-12) ** 2)


@pytest.mark.parametrize("gamma", [0.5, 0.77, 1.0])
def test_access_switch_noise_scales_with_gamma(gamma):
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8)
    f = model.sweep()
    variance = model.integrate(f, model.photodiode_density(column(amplifier, access_gamma=gamma), f))
    assert variance == pytest.approx(gamma * KT / 15e-15, rel=0.01)


def test_photodiode_switch_noise_is_kt_over_cpd():
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8)
    quiet = column(amplifier)
    f = model.sweep()
    variance = model.integrate(f, model.photodiode_density(quiet, f))
    assert variance == pytest.approx(KT / 15e-15, rel=0.01)
    result = model.noise(quiet)
    assert result.transfer_e == pytest.approx(math.sqrt(KT * 15e-15) / ELECTRON, rel=0.01)


def test_read_noise_of_the_switch_is_kt_over_the_gate_capacitance():
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8)
    reading = column(amplifier, r_select=5e3, c_follower_gate=25e-15, follower_gain=0.5)
    f = model.sweep()
    variance = model.integrate(f, model.read_density(reading, f))
    assert variance == pytest.approx(0.25 * KT / 25e-15, rel=0.01)
    electrons = math.sqrt(KT / 25e-15) * CF / ELECTRON
    assert model.noise(reading).read_e == pytest.approx(electrons, rel=0.01)


def test_hotter_column_is_noisier():
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8)
    cold = model.noise(column(amplifier, temperature_c=-20.0)).transfer_e
    hot = model.noise(column(amplifier, temperature_c=85.0)).transfer_e
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-3)


# GAIN ERROR AND LINEARITY
def test_gain_error_is_one_over_loop_gain():
    assert model.gain_error(0.025, 40000) == pytest.approx(1e-3)
    assert model.gain_error(0.05, 40000) == pytest.approx(5e-4)


def test_transfer_curve_is_straight_for_a_flat_gain():
    amplifier = model.Amplifier(dc_gain=1e4, unity_hz=1e8)
    flat = column(amplifier)
    charges = np.linspace(0, 12e-15, 7)
    curve = model.transfer_curve(flat, charges, 0.55, [0.4, 1.4], [1e4, 1e4])
    step = charges[-1] / CF / (1 + 1 / (flat.beta() * 1e4))
    assert curve[-1] - curve[0] == pytest.approx(step, rel=1e-9)
    assert np.allclose(np.diff(curve, 2), 0, atol=1e-12)


def test_transfer_curve_bends_with_the_gain():
    amplifier = model.Amplifier(dc_gain=1e4, unity_hz=1e8)
    charges = np.linspace(0, 12e-15, 7)
    falling = model.transfer_curve(column(amplifier), charges, 0.55, [0.4, 1.4], [2e3, 500])
    assert np.all(np.diff(falling, 2) < 0)


def test_transfer_curve_outside_the_span_fails():
    amplifier = model.Amplifier(dc_gain=1e4, unity_hz=1e8)
    with pytest.raises(MeasureError):
        model.transfer_curve(column(amplifier), [0, 12e-15], 0.55, [0.5, 0.8], [1e4, 1e4])
    with pytest.raises(MeasureError):
        model.transfer_curve(column(amplifier), [0], 0.55, [0.8, 0.5], [1e4, 1e4])


# SETTLING
def test_single_pole_settling_is_tau_times_log_of_the_band():
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8)
    beta = 0.025
    tau = 1 / (2 * math.pi * beta * 1e8)
    time = model.settling_time(amplifier, beta, 0.6, 1e-3)
    assert time == pytest.approx(tau * math.log(1e3), rel=0.01)


def test_slewing_adds_the_large_signal_time():
    beta = 0.025
    bandwidth = 2 * math.pi * beta * 1e8
    slew = 10e6
    amplifier = model.Amplifier(dc_gain=1e6, unity_hz=1e8, slew_v_s=slew)
    linear = slew / bandwidth
    expected = (0.6 - linear) / slew + math.log(linear / 0.6e-3) / bandwidth
    assert model.settling_time(amplifier, beta, 0.6, 1e-3) == pytest.approx(expected, rel=0.01)


def test_second_pole_slows_settling_when_close():
    beta = 0.5
    far = model.Amplifier(dc_gain=1e6, unity_hz=1e8, second_pole_hz=1e11)
    near = model.Amplifier(dc_gain=1e6, unity_hz=1e8, second_pole_hz=3e7)
    assert model.settling_time(near, beta, 0.6, 1e-3) > 1.5 * model.settling_time(far, beta, 0.6, 1e-3)


# PARAMETERS
def test_bad_parameters_fail():
    with pytest.raises(MeasureError):
        model.Amplifier(dc_gain=0.5, unity_hz=1e8)
    with pytest.raises(MeasureError):
        model.Amplifier(dc_gain=1e4, unity_hz=1e8, white_v2_hz=-1)
    with pytest.raises(MeasureError):
        model.Amplifier(dc_gain=1e4, unity_hz=1e8, current_table=((2.0, 1.0), (1.0, 1.0)))
    amplifier = model.Amplifier(dc_gain=1e4, unity_hz=1e8)
    with pytest.raises(MeasureError):
        column(amplifier, cf=0)
    with pytest.raises(MeasureError):
        column(amplifier, r_gate=-1)


# BLOCK-RUN MEASUREMENTS
def single_pole(f, dc_gain, gbw, second=math.inf):
    s = 1j * f
    return dc_gain / ((1 + s * dc_gain / gbw) * (1 + s / second))


def test_crossing_of_a_single_pole():
    f = np.logspace(0, 10, 201)
    magnitude = np.abs(single_pole(f, 1e4, 1e8))
    assert modelbench.crossing(f, magnitude, 1.0) == pytest.approx(1e8, rel=0.01)
    assert modelbench.crossing(f, magnitude, 40.0) == pytest.approx(2.5e6, rel=0.01)
    with pytest.raises(MeasureError):
        modelbench.crossing(f, magnitude, 1e-9)
    with pytest.raises(MeasureError):
        modelbench.crossing(f, magnitude, 1e5)


def test_flicker_fit_recovers_coefficient_and_exponent():
    f = np.logspace(0, 8, 161)
    density = 1e-17 + 3e-12 / f ** 0.85
    flicker, exponent = modelbench.fit_flicker(f, density, 1e-17)
    assert flicker == pytest.approx(3e-12, rel=0.02)
    assert exponent == pytest.approx(0.85, abs=0.01)
    with pytest.raises(MeasureError):
        modelbench.fit_flicker(f, np.full_like(f, 1e-17), 1e-17)


def test_amplifier_fit_recovers_a_two_pole_amplifier():
    f = np.logspace(0, 10, 201)
    gain = single_pole(f, 5e4, 1.6e8, 6e8)
    density = 2.4e-17 + 6e-12 / f ** 0.9
    amplifier = modelbench.fit_amplifier(f, gain, density, 0.023, 5e7)
    assert amplifier.dc_gain == pytest.approx(5e4, rel=0.01)
    assert amplifier.unity_hz == pytest.approx(1.6e8, rel=0.02)
    assert amplifier.second_pole_hz == pytest.approx(6e8, rel=0.1)
    assert amplifier.white_v2_hz == pytest.approx(2.4e-17, rel=0.05)
    assert amplifier.flicker_exponent == pytest.approx(0.9, abs=0.03)


def test_slew_rate_of_a_ramp():
    t = np.linspace(0, 60e-9, 601)
    v = 0.55 + np.clip(t - 10e-9, 0, None) * 50e6
    assert modelbench.slew_rate(t, v, 10e-9) == pytest.approx(50e6, rel=1e-3)
    with pytest.raises(MeasureError):
        modelbench.slew_rate(t, np.full_like(t, 0.55), 10e-9)


def test_capacitance_and_resistance_probes():
    f = 1e5
    c = 15e-15
    assert modelbench.capacitance(f, 1 / 2e3 + 2j * math.pi * f * c) == pytest.approx(c)
    assert modelbench.series_resistance(2e3 - 5j) == pytest.approx(2e3)
    with pytest.raises(MeasureError):
        modelbench.series_resistance(-1 + 1j)


def test_missing_block_output_fails(tmp_path):
    runner = modelbench.Runner(tmp_path, "header.spice", "cells.spice", 1.8)
    with pytest.raises(MeasureError):
        modelbench.read_open_loop(runner, "signal")


def test_bench_needs_signoff_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lepca.modelbench"], capture_output=True,
                            text=True, env=env, cwd=modelbench.ROOT)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_channel_noise_factor_of_a_resistor():
    # a resistor on a capacitor: the node density 4kTR / (1 + (wRC)^2) is all its own
    f, r, c = 1e5, 255e3, 15.8e-15
    admittance = 1 / r + 2j * math.pi * f * c
    density = 4 * KT * r / (1 + (2 * math.pi * f * r * c) ** 2)
    assert modelbench.channel_noise_factor(density, admittance, 27.0) == pytest.approx(1.0, rel=1e-6)
    assert modelbench.channel_noise_factor(0.5 * density, admittance, 27.0) == pytest.approx(0.5, rel=1e-6)
    assert modelbench.channel_noise_factor(density, admittance, 85.0) == pytest.approx(
        300.15 / 358.15, rel=1e-6)


def test_channel_noise_factor_rejects_bad_input():
    with pytest.raises(MeasureError):
        modelbench.channel_noise_factor(1e-15, -1e-6 + 1e-8j, 27.0)
    with pytest.raises(MeasureError):
        modelbench.channel_noise_factor(math.nan, 1e-6 + 1e-8j, 27.0)
    with pytest.raises(MeasureError):
        modelbench.channel_noise_factor(-1e-15, 1e-6 + 1e-8j, 27.0)


def test_current_mismatch_of_equal_and_unequal_currents():
    f = np.logspace(0, 10, 201)
    s = np.full_like(f, 4e-28)
    assert modelbench.current_mismatch_pct(f, s, s, np.zeros_like(f)) == 0
    assert modelbench.current_mismatch_pct(f, s, s, 0.01 * s) == pytest.approx(10.0)
    # the difference is taken against the mean of the two, in either order
    assert modelbench.current_mismatch_pct(f, s, 3 * s, 0.02 * s) == pytest.approx(10.0)
    assert modelbench.current_mismatch_pct(f, 3 * s, s, 0.02 * s) == pytest.approx(10.0)


def test_current_mismatch_rejects_bad_input():
    f = np.logspace(0, 5, 51)
    s = np.full_like(f, 4e-28)
    with pytest.raises(MeasureError, match="outside"):
        modelbench.current_mismatch_pct(f, s, s, s)
    with pytest.raises(MeasureError):
        modelbench.current_mismatch_pct(np.logspace(0, 10, 51), s, -s, s)
    with pytest.raises(MeasureError):
        modelbench.current_mismatch_pct(np.logspace(0, 10, 51), s, s, np.full_like(f, math.nan))


def test_access_high_from_the_pixel_file(tmp_path):
    assert modelbench.access_high(modelbench.noise.LIB / "bench_pixel.spice") == pytest.approx(1.3)
    with pytest.raises(MeasureError, match="no pixel file"):
        modelbench.access_high(tmp_path / "absent.spice")
    garbled = tmp_path / "pixel.spice"
    garbled.write_text(".param v_acc_high=high\n")
    with pytest.raises(MeasureError, match="v_acc_high"):
        modelbench.access_high(garbled)
    garbled.write_text(".param v_acc_low=-0.5\n")
    with pytest.raises(MeasureError, match="v_acc_high"):
        modelbench.access_high(garbled)


def test_state_needs_the_access_high_level():
    assert modelbench.state(1.8, shs=1, acc=True, acc_high=1.3)["acc_level"] == 1.3
    assert modelbench.state(1.8, shs=1)["acc_level"] == -1.2
    with pytest.raises(MeasureError, match="high level"):
        modelbench.state(1.8, shs=1, acc=True)
