import math

import numpy as np
import pytest

from lepca import measure
from lepca.measure import BOLTZMANN, MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# WAVEFORM FILES
def test_read_wrdata_columns():
    time, columns = measure.read_wrdata(CASES / "wave_ok.txt", ["v(out)", "v(vo)"])
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert columns["v(vo)"].tolist() == [0.5, 0.6, 0.7]


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_no_header.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(out)"])


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wave_ok.txt", ["v(sfg)"])


def test_value_at_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# SETTLING
def exponential_step(tau, rising=True):
    time = np.linspace(0, 2e-6, 20001)
    start = 0.2e-6
    step = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau)) * 0.6
    return time, (step if rising else 0.6 - step), start


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_first_order_step(rising):
    tau = 40e-9
    time, wave, start = exponential_step(tau, rising)
    settle = measure.settle_time(time, wave, start, 1.9e-6, 0.6e-3)
    # 0.6 mV of 0.6 V is 0.1%, reached after ln(1000) time constants
    assert settle == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_time_scales_with_tau():
    fast = measure.settle_time(*exponential_step(20e-9)[:2], 0.2e-6, 1.9e-6, 0.6e-3)
    slow = measure.settle_time(*exponential_step(40e-9)[:2], 0.2e-6, 1.9e-6, 0.6e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settle_time_of_a_ramp_ends_one_band_before_stop():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time * 1e6   # 1 mV/ns, so it is inside a 1 mV band only for the last 1 ns
    assert measure.settle_time(time, ramp, 0.1e-6, 0.9e-6, 1e-3) == pytest.approx(0.799e-6, abs=1e-12)


def test_settle_time_rejects_empty_window():
    time, wave, _ = exponential_step(40e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, wave, 1e-6, 0.5e-6, 0.6e-3)


# LINEARITY
def bowed(points=9, bow=0.002):
    charge = np.linspace(0, 75000, points)
    x = charge / charge[-1]
    return charge, 0.6 * x + 0.6 * bow * 4 * x * (1 - x)


def test_endpoint_inl_known_bow():
    charge, output = bowed(bow=0.002)
    # a parabola of peak 0.2% of the span at mid-scale
    assert measure.endpoint_inl_pct(charge, output) == pytest.approx(0.2, rel=1e-6)


def test_endpoint_inl_either_order_and_sign():
    charge, output = bowed(bow=0.001)
    forward = measure.endpoint_inl_pct(charge, output)
    assert measure.endpoint_inl_pct(charge[::-1], output[::-1]) == pytest.approx(forward)
    assert measure.endpoint_inl_pct(charge, -output) == pytest.approx(forward)


def test_endpoint_inl_picks_the_worst_point():
    charge = np.linspace(0, 8, 9)
    output = charge.copy()
    output[2] += 0.01
    output[6] -= 0.03
    assert measure.endpoint_inl_pct(charge, output) == pytest.approx(0.03 / 8 * 100)
    output[2], output[6] = 8 * 0 + 2 - 0.03, 6 + 0.01
    assert measure.endpoint_inl_pct(charge, output) == pytest.approx(0.03 / 8 * 100)


def test_endpoint_inl_rejects_flat_or_short():
    with pytest.raises(MeasureError):
        measure.endpoint_inl_pct([0, 1, 2], [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.endpoint_inl_pct([0, 1], [0.0, 1.0])


# NOISE
def rc_spectrum(resistance, capacitance, temperature=300.0):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(math.log10(corner) - 6, math.log10(corner) + 6, 4001)
    density = 4 * BOLTZMANN * temperature * resistance / (1 + (frequency / corner) ** 2)
    return frequency, density


@pytest.mark.parametrize("resistance", [1e2, 1e4, 1e7])
def test_rc_integrates_to_kt_over_c(resistance):
    capacitance = 20e-15
    frequency, density = rc_spectrum(resistance, capacitance)
    expected = BOLTZMANN * 300.0 / capacitance
    assert measure.integrate(frequency, density) == pytest.approx(expected, rel=0.005)


def test_cds_of_white_noise_doubles_one_sample():
    frequency, density = rc_spectrum(1e3, 1e-12)   # tau 1 ns, samples 500 ns apart
    one = measure.integrate(frequency, density)
    assert measure.cds_variance(frequency, density, density, 500e-9) == pytest.approx(2 * one, rel=0.01)


def test_cds_cancels_slow_noise():
    frequency = np.logspace(0, 4, 2001)
    density = 1e-12 / frequency
    both = measure.cds_variance(frequency, density, density, 500e-9)
    assert both < 1e-4 * measure.integrate(frequency, density)


def test_cds_swapped_samples_give_the_same():
    frequency, first = rc_spectrum(1e3, 1e-12)
    second = first * (1 + 0.5 * np.sin(np.log(frequency)) ** 2)
    assert measure.cds_variance(frequency, first, second, 5e-7) == pytest.approx(
        measure.cds_variance(frequency, second, first, 5e-7))


def test_cds_unequal_samples_exceed_their_difference():
    frequency, first = rc_spectrum(1e3, 1e-12)
    variance = measure.cds_variance(frequency, first, 4 * first, 0.0)
    # at zero delay the result is the integral of (sqrt(S1) - sqrt(S2))^2
    assert variance == pytest.approx(measure.integrate(frequency, first), rel=1e-6)


def test_noise_rejects_negative_or_nan_density():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.integrate(frequency, np.array([1.0, -1.0, 1.0]))
    with pytest.raises(MeasureError):
        measure.cds_variance(frequency, np.array([1.0, math.nan, 1.0]), np.ones(3), 1e-7)


def test_electrons_from_kt_over_cf():
    capacitance = 20e-15
    variance = BOLTZMANN * 300 / capacitance
    gain = measure.ELECTRON / capacitance
    assert measure.electrons(variance, gain) == pytest.approx(
        math.sqrt(BOLTZMANN * 300 * capacitance) / measure.ELECTRON)
    with pytest.raises(MeasureError):
        measure.electrons(variance, 0.0)
