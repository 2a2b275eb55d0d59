"""Measurements on ngspice output: waveform reading, settling, endpoint INL, CDS noise."""

import math
import pathlib

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CONVERGED_SHARE = 0.005          # largest part of a noise integral allowed in the sweep's top decade


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the data given."""


# WAVEFORM FILES
def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the named columns.  Any missing file, column,
    short row or non-numeric entry is an error.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0]
    try:
        float(header[0])
        raise MeasureError(f"{path}: no vector names in the first line (set wr_vecnames)")
    except ValueError:
        pass
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (have {', '.join(header)})")
    try:
        data = np.array([[float(v) for v in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return scale, {name: data[:, header.index(name)] for name in names}


def value_at(time, values, instant):
    """Linear interpolation at one instant, which must lie inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s outside the record {time[0]:g}..{time[-1]:g} s")
    return float(np.interp(instant, time, values))


# SETTLING
def settle_time(time, values, start, stop, band):
    """Time from `start` until `values` stays within `band` of its value at `stop`.

    The final value is the one at `stop`, so the record must run long enough past
    the step for that value to be settled (the benches hold the phase 1 us longer).
    """
    if not start < stop:
        raise MeasureError("settling window is empty")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    final = value_at(time, values, stop)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    if len(t) < 2:
        raise MeasureError("fewer than two points in the settling window")
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return stop - start
    # interpolate the band crossing between the last point outside and the next
    edge = final + band * np.sign(v[last] - final)
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(min(max(crossing, t0), t1) - start)



def _window(time, values, start, stop):
    if not start < stop:
        raise MeasureError("settling window is empty")
    inside = (time >= start) & (time <= stop)
    t, v = np.asarray(time)[inside], np.asarray(values)[inside]
    if len(t) < 2:
        raise MeasureError("fewer than two points in the settling window")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a value in the settling window is not finite")
    return t, v


def _last_outside(t, error, band):
    """Time after t[0] at which |error| last leaves the band, interpolated."""
    outside = np.abs(error) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return float(t[-1] - t[0])
    edge = band * np.sign(error[last])
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    crossing = t0 if e1 == e0 else t0 + (edge - e0) * (t1 - t0) / (e1 - e0)
    return float(min(max(crossing, t0), t1) - t[0])


def drift_line(time, values, start, stop):
    """Slope and intercept at `start` of a line fitted to `values` from start to stop."""
    t, v = _window(time, values, start, stop)
    slope, intercept = np.polyfit(t - start, v, 1)
    return float(slope), float(intercept)


def settle_on_drift(time, values, start, stop, band, fit):
    """Settling of a step that starts at `start` against a drifting final value.

    The final value is a line fitted over the last `fit` seconds before `stop` and
    extrapolated back, so a slow drift from leakage is not counted as settling.
    Returns the settling time, the drift in V/s and the step height at `start`.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if not 0 < fit < stop - start:
        raise MeasureError("the fit must lie inside the settling window")
    slope, intercept = drift_line(time, values, stop - fit, stop)
    final_at_start = intercept - slope * (stop - fit - start)
    t, v = _window(time, values, start, stop)
    error = v - (final_at_start + slope * (t - start))
    before = value_at(time, values, start)
    return _last_outside(t, error, band), slope, final_at_start - before


def settle_on_reference(time, values, start, reference, length, band):
    """Time after `start` until `values` follows its own course from `reference` within `band`.

    Both stretches are `length` long. A stretch that is still outside the band at its
    end gives the whole length. Returns the settling time and the signed error at the end.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if length <= 0:
        raise MeasureError("settling window is empty")
    if reference + length > start and start + length > reference:
        raise MeasureError("the compared stretches overlap")
    t, v = _window(time, values, start, start + length)
    follow = np.array([value_at(time, values, reference + (x - start)) for x in t])
    error = v - follow
    end = value_at(time, values, start + length) - value_at(time, values, reference + length)
    return _last_outside(t, error, band), end

# LINEARITY
def endpoint_deviation_pct(charge, output):
    """Points sorted by charge, with the signed deviation of each from the line through
    the end points, in % of the span."""
    x = np.asarray(charge, dtype=float)
    y = np.asarray(output, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("endpoint fit needs at least three points of equal count")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[-1] == x[0]:
        raise MeasureError("endpoint fit needs two distinct charges")
    span = y[-1] - y[0]
    if span == 0:
        raise MeasureError("output does not move over the charge range")
    line = y[0] + (x - x[0]) * span / (x[-1] - x[0])
    return x, y, (y - line) / abs(span) * 100.0


def endpoint_inl_pct(charge, output):
    """Largest deviation from the line through the end points, in % of the span."""
    return float(np.max(np.abs(endpoint_deviation_pct(charge, output)[2])))


# NOISE
def integrate(frequency, density):
    """Trapezoidal integral of a one-sided power density over frequency."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if len(f) != len(s) or len(f) < 2:
        raise MeasureError("noise spectrum needs at least two points of equal count")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("noise frequencies must rise")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("noise density must be finite and not negative")
    return float(np.trapezoid(s, f))


def top_decade_share(frequency, density):
    """Part of a spectrum's integral that lies in the top decade of its sweep."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    total = integrate(f, s)
    if total <= 0:
        raise MeasureError("noise spectrum integrates to zero")
    edge = f[-1] / 10.0
    if f[0] > edge:
        raise MeasureError(f"noise sweep {f[0]:g} to {f[-1]:g} Hz spans less than a decade")
    above = f > edge
    top = integrate(np.concatenate(([edge], f[above])),
                    np.concatenate(([np.interp(edge, f, s)], s[above])))
    return top / total


def converged_integral(frequency, density, limit=CONVERGED_SHARE):
    """Integral of a spectrum whose sweep must reach far enough for it to settle."""
    share = top_decade_share(frequency, density)
    if share > limit:
        raise MeasureError(f"the top decade of the sweep, up to {frequency[-1]:.3g} Hz, carries "
                           f"{share * 100:.3g}% of the integral (at most {limit * 100:g}%)")
    return integrate(frequency, density)


def cds_density(frequency, density_first, density_second, delay):
    """Density of the difference of two samples `delay` apart.

    Both samples see the same sources through their own bandwidths, so the cross
    term is taken as sqrt(S1 S2) cos(2 pi f delay): white noise adds and 1/f noise
    largely cancels.
    """
    f = np.asarray(frequency, dtype=float)
    s1 = np.asarray(density_first, dtype=float)
    s2 = np.asarray(density_second, dtype=float)
    if not (len(f) == len(s1) == len(s2)):
        raise MeasureError("both spectra need the frequencies of the scale")
    if delay < 0:
        raise MeasureError("the delay between samples must not be negative")
    for s in (s1, s2):
        if np.any(~np.isfinite(s)) or np.any(s < 0):
            raise MeasureError("noise density must be finite and not negative")
    combined = s1 + s2 - 2.0 * np.sqrt(s1 * s2) * np.cos(2.0 * math.pi * f * delay)
    return np.maximum(combined, 0.0)


def cds_variance(frequency, density_first, density_second, delay):
    """Variance of the difference of two samples `delay` apart."""
    return integrate(frequency, cds_density(frequency, density_first, density_second, delay))


# SOURCES SHARED BY BOTH SAMPLES
RIPPLE_POINTS = 20               # sweep points per 1/delay, the period of the CDS ripple


def cds_transfer(frequency, first, second, delay):
    """Power transfer of one source to the difference of two samples `delay` apart.

    first and second are the source's complex transfers to the first and the second
    sample: |H2 exp(j 2 pi f delay) - H1|^2.
    """
    f = np.asarray(frequency, dtype=float)
    h1 = np.asarray(first, dtype=complex)
    h2 = np.asarray(second, dtype=complex)
    if not (f.ndim == h1.ndim == h2.ndim == 1 and len(f) == len(h1) == len(h2)):
        raise MeasureError("both transfers need the frequencies of the scale")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h1)) and np.all(np.isfinite(h2))):
        raise MeasureError("the transfers and their frequencies must be finite")
    if not delay >= 0:
        raise MeasureError("the delay between samples must not be negative")
    return np.abs(h2 * np.exp(2j * math.pi * f * delay) - h1) ** 2


def shared_cds_variance(frequency, first, second, delay, density, band):
    """Variance of the CDS difference from one source that reaches both samples.

    The source is white at `density` (V^2/Hz, one-sided) from band[0] to band[1] and
    absent outside. The sweep must run from one edge of the band to the other and
    resolve the ripple of the delay.
    """
    f = np.asarray(frequency, dtype=float)
    low, high = band
    if not 0 <= low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is empty")
    if not (math.isfinite(density) and density >= 0):
        raise MeasureError("the source density must be finite and not negative")
    weight = cds_transfer(f, first, second, delay)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("the sweep needs at least two rising frequencies")
    if not (math.isclose(f[0], low, rel_tol=1e-6) and math.isclose(f[-1], high, rel_tol=1e-6)):
        raise MeasureError(f"the sweep {f[0]:g} to {f[-1]:g} Hz is not the band "
                           f"{low:g} to {high:g} Hz")
    if np.max(np.diff(f)) * delay * RIPPLE_POINTS > 1:
        raise MeasureError(f"a sweep step of {np.max(np.diff(f)):g} Hz is too coarse for the ripple "
                           f"of a {delay:g} s delay")
    return integrate(f, weight) * density


def transfer_db(frequency, transfer, at):
    """20 log10 |H| at one frequency, which must be a point of the sweep."""
    f = np.asarray(frequency, dtype=float)
    h = np.asarray(transfer, dtype=complex)
    if len(f) != len(h) or len(f) == 0:
        raise MeasureError("the transfer needs the frequencies of the scale")
    index = np.nonzero(np.isclose(f, at, rtol=1e-6, atol=0))[0]
    if len(index) != 1:
        raise MeasureError(f"{at:g} Hz is not a point of the sweep")
    magnitude = abs(h[index[0]])
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise MeasureError(f"the transfer at {at:g} Hz is {magnitude:g}")
    return 20 * math.log10(magnitude)


def electrons(variance_v2, volts_per_electron):
    """Rms electrons of a voltage variance at a node of the given conversion gain."""
    if volts_per_electron <= 0:
        raise MeasureError("conversion gain must be positive")
    if variance_v2 < 0:
        raise MeasureError("variance must not be negative")
    return math.sqrt(variance_v2) / volts_per_electron


def largest_spread(waves):
    """Largest difference between any two waveforms at one instant, such as the worst
    voltage across a device's terminals. The waveforms share one time scale."""
    if len(waves) < 2:
        raise MeasureError("a spread needs at least two waveforms")
    stack = np.vstack([np.asarray(w, dtype=float) for w in waves])
    if stack.shape[1] == 0 or not np.all(np.isfinite(stack)):
        raise MeasureError("a waveform is empty or holds a value that is not a number")
    return float(np.max(stack.max(axis=0) - stack.min(axis=0)))


def root_sum_square(values):
    return math.sqrt(sum(v * v for v in values))
