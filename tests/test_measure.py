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



def drifting_step(tau, height, drift):
    time = np.linspace(0, 2e-6, 40001)
    start = 0.2e-6
    elapsed = np.clip(time - start, 0, None)
    wave = 0.55 + height * (1 - np.exp(-elapsed / tau)) + drift * elapsed
    return time, wave, start


@pytest.mark.parametrize("height", [0.65, -0.65])
@pytest.mark.parametrize("drift", [0.6e3, -0.6e3, 0.0])
def test_settle_on_drift_takes_out_the_drift(height, drift):
    tau = 40e-9
    time, wave, start = drifting_step(tau, height, drift)
    settle, slope, step = measure.settle_on_drift(time, wave, start, 1.9e-6, 0.6e-3, 0.5e-6)
    assert settle == pytest.approx(tau * math.log(0.65 / 0.6e-3), rel=0.01)
    assert slope == pytest.approx(drift, rel=1e-3, abs=1e-3)
    assert step == pytest.approx(height, abs=1e-5)


def test_drift_spoils_a_fixed_final_value():
    # the same step judged against its value at the end reads far slower
    time, wave, start = drifting_step(40e-9, 0.65, 0.6e3)
    plain = measure.settle_time(time, wave, start, 1.9e-6, 0.6e-3)
    settle = measure.settle_on_drift(time, wave, start, 1.9e-6, 0.6e-3, 0.5e-6)[0]
    assert plain > 2 * settle


def test_settle_on_drift_rejects_bad_windows():
    time, wave, start = drifting_step(40e-9, 0.65, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_on_drift(time, wave, start, 1.9e-6, 0.6e-3, 2e-6)
    with pytest.raises(MeasureError):
        measure.settle_on_drift(time, wave, 1.9e-6, start, 0.6e-3, 0.1e-6)
    wave[30000] = math.nan
    with pytest.raises(MeasureError):
        measure.settle_on_drift(time, wave, start, 1.9e-6, 0.6e-3, 0.5e-6)


def two_resets(tau_late, level_late, level_early=0.55):
    """An early reset from the dark level and a late one from level_late, both to 0.55 V."""
    time = np.linspace(0, 3e-6, 30001)
    wave = np.full_like(time, level_early)
    late = time >= 1.5e-6
    wave[late] = 0.55 + (level_late - 0.55) * np.exp(-(time[late] - 1.5e-6) / tau_late)
    return time, wave


@pytest.mark.parametrize("level", [1.2, 0.0])
def test_settle_on_reference_of_a_fall_and_a_rise(level):
    tau = 50e-9
    time, wave = two_resets(tau, level)
    settle, error = measure.settle_on_reference(time, wave, 1.5e-6, 0.2e-6, 0.7e-6, 0.6e-3)
    assert settle == pytest.approx(tau * math.log(abs(level - 0.55) / 0.6e-3), rel=0.01)
    assert abs(error) < 0.6e-3


def test_settle_on_reference_unsettled_takes_the_whole_stretch():
    tau = 200e-9
    time, wave = two_resets(tau, 1.2)
    settle, error = measure.settle_on_reference(time, wave, 1.5e-6, 0.2e-6, 0.7e-6, 0.6e-3)
    assert settle == pytest.approx(0.7e-6)
    assert error == pytest.approx(0.65 * math.exp(-0.7e-6 / tau), rel=1e-3)


def test_settle_on_reference_rejects_overlap_and_short_records():
    time, wave = two_resets(50e-9, 1.2)
    with pytest.raises(MeasureError):
        measure.settle_on_reference(time, wave, 1.5e-6, 1.0e-6, 0.7e-6, 0.6e-3)
    with pytest.raises(MeasureError):
        measure.settle_on_reference(time, wave, 2.5e-6, 0.2e-6, 0.7e-6, 0.6e-3)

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


def test_converged_rc_sweep_returns_kt_over_c():
    capacitance = 15e-15
    frequency, density = rc_spectrum(2.5e3, capacitance)
    assert measure.top_decade_share(frequency, density) < 1e-5
    assert measure.converged_integral(frequency, density) == pytest.approx(
        BOLTZMANN * 300.0 / capacitance, rel=0.005)


@pytest.mark.parametrize("decades_above", [0.5, 1, 2])
def test_truncated_rc_sweep_fails(decades_above):
    # the access switch on the photodiode, swept to a few times its corner only
    frequency, density = rc_spectrum(2.5e3, 15e-15)
    corner = 1 / (2 * math.pi * 2.5e3 * 15e-15)
    keep = frequency <= corner * 10 ** decades_above
    with pytest.raises(MeasureError, match="top decade"):
        measure.converged_integral(frequency[keep], density[keep])


def test_sweep_to_10ghz_misses_the_access_switch():
    frequency = np.logspace(0, 10, 201)
    corner = 1 / (2 * math.pi * 2.5e3 * 15e-15)
    density = 4 * BOLTZMANN * 300.0 * 2.5e3 / (1 + (frequency / corner) ** 2)
    with pytest.raises(MeasureError):
        measure.converged_integral(frequency, density)


def test_top_decade_share_of_white_noise():
    frequency = np.linspace(1.0, 1000.0, 100000)
    # flat from 1 Hz to 1 kHz: 900 of 999 lie above 100 Hz
    assert measure.top_decade_share(frequency, np.ones_like(frequency)) == pytest.approx(
        900 / 999, rel=1e-6)


def test_top_decade_share_of_a_first_order_tail():
    frequency = np.logspace(0, 4, 8001)
    # 1/f^2 from 1 Hz to 10 kHz: 9e-4 of 1 - 1e-4 lies in the top decade
    share = measure.top_decade_share(frequency, frequency ** -2.0)
    assert share == pytest.approx(9e-4 / (1 - 1e-4), rel=1e-3)


def test_top_decade_share_between_grid_points():
    frequency = np.array([1.0, 50.0, 150.0, 1000.0])
    # the decade starts at 100 Hz, between two points of a flat density
    assert measure.top_decade_share(frequency, np.ones(4)) == pytest.approx(900 / 999)


def test_top_decade_share_rejects_bad_spectra():
    with pytest.raises(MeasureError):
        measure.top_decade_share(np.array([1.0, 5.0]), np.array([1.0, 1.0]))
    with pytest.raises(MeasureError):
        measure.top_decade_share(np.array([1.0, 10.0, 100.0]), np.zeros(3))
    with pytest.raises(MeasureError):
        measure.top_decade_share(np.array([1.0, 10.0, 100.0]), np.array([1.0, math.nan, 1.0]))
    with pytest.raises(MeasureError):
        measure.converged_integral(np.array([1.0, 100.0, 10.0]), np.ones(3))


def test_cds_density_at_zero_delay_and_half_period():
    frequency = np.array([1e6, 2e6])
    first, second = np.array([1.0, 1.0]), np.array([4.0, 4.0])
    assert measure.cds_density(frequency, first, second, 0.0).tolist() == pytest.approx([1.0, 1.0])
    # 250 ns is half a period at 2 MHz, where the two samples add in full
    assert measure.cds_density(frequency, first, second, 250e-9)[1] == pytest.approx(9.0)


def test_electrons_from_kt_over_cf():
    capacitance = 20e-15
    variance = BOLTZMANN * 300 / capacitance
    gain = measure.ELECTRON / capacitance
    assert measure.electrons(variance, gain) == pytest.approx(
        math.sqrt(BOLTZMANN * 300 * capacitance) / measure.ELECTRON)
    with pytest.raises(MeasureError):
        measure.electrons(variance, 0.0)


def test_largest_spread_of_two_waves_in_either_order():
    low = np.array([0.0, -0.2, 0.1])
    high = np.array([1.0, 1.5, 0.2])
    assert measure.largest_spread([low, high]) == pytest.approx(1.7)
    assert measure.largest_spread([high, low]) == pytest.approx(1.7)


def test_largest_spread_needs_two_finite_waves():
    with pytest.raises(MeasureError):
        measure.largest_spread([np.array([1.0, 2.0])])
    with pytest.raises(MeasureError):
        measure.largest_spread([np.array([1.0, np.nan]), np.array([0.0, 0.0])])

# SOURCES SHARED BY BOTH SAMPLES
BAND = (1e3, 1e8)
DELAY = 650e-9


def band_sweep(points=10001):
    return np.linspace(*BAND, points)


def ripple_integral(sign):
    """Integral over the band of 1 + sign cos(2 pi f DELAY)."""
    w = 2 * math.pi * DELAY
    return (BAND[1] - BAND[0]) + sign * (math.sin(w * BAND[1]) - math.sin(w * BAND[0])) / w


def test_a_common_source_gives_two_one_minus_cos():
    f = band_sweep()
    ones = np.ones_like(f)
    assert measure.cds_transfer(f, ones, ones, DELAY) == pytest.approx(
        2 * (1 - np.cos(2 * math.pi * f * DELAY)), abs=1e-12)
    density = 4e-16
    assert measure.shared_cds_variance(f, ones, ones, DELAY, density, BAND) == pytest.approx(
        2 * density * ripple_integral(-1), rel=1e-4)


def test_equal_real_transfers_match_the_magnitude_formula():
    f = band_sweep()
    h = 0.3 * np.ones_like(f)
    density = 1e-16
    magnitude = measure.integrate(f, measure.cds_density(f, h ** 2 * density, h ** 2 * density, DELAY))
    assert measure.shared_cds_variance(f, h, h, DELAY, density, BAND) == pytest.approx(magnitude, rel=1e-9)


def test_a_pure_delay_cancels_and_its_reverse_does_not():
    f = band_sweep()
    first = np.ones_like(f, dtype=complex)
    late = np.exp(-2j * math.pi * f * DELAY)
    # the second sample sees the source exactly DELAY later, so it holds the same value
    assert measure.shared_cds_variance(f, first, late, DELAY, 1e-16, BAND) < 1e-12 * 1e-16 * BAND[1]
    # the same transfers in the other order: |exp(jwd) - exp(-jwd)|^2 = 2 (1 - cos(2wd))
    w = 4 * math.pi * DELAY
    expected = 2e-16 * ((BAND[1] - BAND[0]) - (math.sin(w * BAND[1]) - math.sin(w * BAND[0])) / w)
    assert measure.shared_cds_variance(f, late, first, DELAY, 1e-16, BAND) == pytest.approx(
        expected, rel=1e-4)


def test_opposite_signs_give_two_one_plus_cos():
    f = band_sweep()
    ones = np.ones_like(f)
    assert measure.shared_cds_variance(f, ones, -ones, DELAY, 1e-16, BAND) == pytest.approx(
        2e-16 * ripple_integral(1), rel=1e-4)


def test_unequal_transfers_in_both_orders():
    f = band_sweep()
    ones = np.ones_like(f)
    # |0.5 e - 1|^2 and |e - 0.5|^2 are both 1.25 - cos
    expected = 1e-16 * (1.25 * (BAND[1] - BAND[0]) - (ripple_integral(1) - (BAND[1] - BAND[0])))
    for first, second in ((ones, 0.5 * ones), (0.5 * ones, ones)):
        assert measure.shared_cds_variance(f, first, second, DELAY, 1e-16, BAND) == pytest.approx(
            expected, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "wide", "coarse", "nan", "length", "delay", "density"])
def test_shared_cds_rejects_bad_input(change):
    f = band_sweep()
    first = second = np.ones_like(f)
    delay, density, band = DELAY, 1e-16, BAND
    if change == "short":
        f = np.linspace(BAND[0], 1e7, len(f))
    elif change == "wide":
        band = (1e2, 1e8)
    elif change == "coarse":
        f = band_sweep(1001)
        first = second = np.ones_like(f)
    elif change == "nan":
        second = np.where(f > 1e6, math.nan, 1.0)
    elif change == "length":
        second = second[:-1]
    elif change == "delay":
        delay = -DELAY
    elif change == "density":
        density = -1e-16
    with pytest.raises(MeasureError):
        measure.shared_cds_variance(f, first, second, delay, density, band)


def test_transfer_db_at_a_sweep_point():
    f = np.array([1e4, 1e5, 1e6])
    h = np.array([0.5, 1.0, -0.3j])
    assert measure.transfer_db(f, h, 1e4) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.transfer_db(f, h, 1e6) == pytest.approx(20 * math.log10(0.3))


def test_transfer_db_rejects_bad_input():
    f = np.array([1e4, 1e5, 1e6])
    with pytest.raises(MeasureError, match="not a point"):
        measure.transfer_db(f, np.ones(3), 2e4)
    with pytest.raises(MeasureError):
        measure.transfer_db(f, np.array([0.0, 1.0, 1.0]), 1e4)
    with pytest.raises(MeasureError):
        measure.transfer_db(f, np.array([math.nan, 1.0, 1.0]), 1e4)
    with pytest.raises(MeasureError):
        measure.transfer_db(f, np.ones(2), 1e4)
