from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class MeasureError(ValueError):
    """The response cannot give the figure asked for."""


@dataclass
class LeadFit:
    gain: float  # DC gain, signed
    zero_hz: float  # signed: negative is a right-half-plane zero
    pole_hz: float
    residual: float  # worst relative misfit over the band


def check_sweep(freq, values, kind=complex, least=4, name="response"):
    """A frequency sweep and its values as arrays, or MeasureError."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise MeasureError(f"frequency and {name} differ in shape")
    if len(freq) < least:
        raise MeasureError(f"{len(freq)} points are too few")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name} holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    return freq, values


def _check_response(freq, response):
    return check_sweep(freq, response)


def fit_lead(freq, response, band=None):
    """Fit K (1 + s/wz) / (1 + s/wp) to a complex response.

    The zero and the DC gain keep their signs, so a right-half-plane zero or an
    inverting lead is reported as such instead of fitting the same magnitude.
    """
    freq, response = _check_response(freq, response)
    if band is not None:
        keep = (freq >= band[0]) & (freq <= band[1])
        freq, response = freq[keep], response[keep]
        if len(freq) < 4:
            raise MeasureError(f"only {len(freq)} points inside the fit band")
    s = 2j * np.pi * freq

    # Levy's linear start: H (1 + s tp) = K + s K tz
    matrix = np.column_stack([np.ones_like(s), s, -s * response])
    rows = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([response.real, response.imag])
    scale = np.abs(np.concatenate([response, response]))
    (gain, gain_tz, tau_p), *_ = np.linalg.lstsq(rows / scale[:, None], rhs / scale, rcond=None)
    start = np.array([gain, gain_tz, tau_p]).real

    def misfit(params):
        model = (params[0] + s * params[1]) / (1 + s * params[2])
        error = model / response - 1
        return np.concatenate([error.real, error.imag])

    norm = np.array([abs(start[0]) or 1.0, abs(start[1]) or 1e-9, abs(start[2]) or 1e-9])
    result = least_squares(lambda p: misfit(p * norm), start / norm, method="lm", xtol=1e-12, ftol=1e-12)
    gain, gain_tz, tau_p = result.x * norm
    if gain_tz == 0 or tau_p <= 0:
        raise MeasureError("the fit found no lead (zero or pole missing)")
    residual = float(np.max(np.abs(misfit(result.x * norm))))
    return LeadFit(float(gain), float(gain / (2 * np.pi * gain_tz)), float(1 / (2 * np.pi * tau_p)), residual)


def lead_zero(freq, response, band=None, max_residual=0.05):
    """Zero frequency of a lead, which must be non-inverting and left-half-plane."""
    return check_lead(fit_lead(freq, response, band), max_residual)


def check_lead(fit, max_residual=0.05):
    """Refuse a fit that is poor, inverting or has its zero in the right half-plane."""
    if fit.residual > max_residual:
        raise MeasureError(f"first-order fit misses by {100 * fit.residual:.1f}%")
    if fit.gain <= 0:
        raise MeasureError(f"negative DC gain {fit.gain:.4g}")
    if fit.zero_hz <= 0:
        raise MeasureError(f"right-half-plane zero at {-fit.zero_hz:.4g} Hz")
    return fit


def dc_reference(freq, response):
    freq, response = _check_response(freq, response)
    reference = response[0]
    if reference.real <= 0:
        raise MeasureError(f"negative DC gain {reference.real:.4g}")
    if abs(reference.imag) > 0.05 * reference.real:
        raise MeasureError("lowest frequency is not flat enough to serve as DC")
    return freq, response, reference.real


def bandwidth_3db(freq, response):
    """First frequency where the magnitude falls 3 dB below its DC value."""
    freq, response, reference = dc_reference(freq, response)
    level = np.abs(response) / reference
    target = 1 / np.sqrt(2)
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("response is already 3 dB down at the first point")
    # interpolate in log frequency and dB
    x0, x1 = np.log10(freq[index - 1]), np.log10(freq[index])
    y0, y1 = 20 * np.log10(level[index - 1]), 20 * np.log10(level[index])
    y = 20 * np.log10(target)
    return float(10 ** (x0 + (y - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(freq, response):
    """Highest magnitude over the DC value, in dB, zero for a monotonic fall."""
    freq, response, reference = dc_reference(freq, response)
    return float(max(0.0, 20 * np.log10(np.max(np.abs(response)) / reference)))


@dataclass
class Step:
    size: float  # final less initial value, signed
    overshoot_pct: float  # beyond the final value, in the step's direction
    settle: float  # from the step to the last exit from the band, seconds


def step_response(time, wave, start, stop, band=0.02):
    """Overshoot and settling of a step that begins at start, judged up to stop.

    The final value is the time average over the last tenth of the window. A
    wave that leaves the band there, or drifts by more than the band across it,
    has not settled and gives no figure.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError("time and wave differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("wave holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not time[0] < start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"step window {start:.4g} to {stop:.4g} s lies outside the wave")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few points inside the step window")

    initial = float(np.interp(start, time, wave))
    tail_start = stop - (stop - start) / 10
    tail = (time >= tail_start) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few points to take the final value")
    final = float(np.trapezoid(wave[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    size = final - initial
    if size == 0 or abs(size) < 1e-6 * max(abs(initial), abs(final)):
        raise MeasureError("the wave shows no step")

    if np.ptp(wave[tail]) > band * abs(size):
        raise MeasureError("the wave still drifts at the end of its window")

    window_time, window = time[inside], wave[inside]
    overshoot = max(0.0, float(np.max(np.sign(size) * (window - final)))) / abs(size) * 100
    outside = np.nonzero(np.abs(window - final) > band * abs(size))[0]
    if len(outside) == 0:
        return Step(size, overshoot, 0.0)
    last = outside[-1]
    if window_time[last] >= tail_start:
        raise MeasureError("the step has not settled inside its window")
    return Step(size, overshoot, float(window_time[last + 1] - start))
