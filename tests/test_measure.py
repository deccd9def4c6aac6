import numpy as np
import pytest

from haber_lume.eq_ac import nominal_zero, zero_error_pct
from haber_lume.measure import MeasureError, bandwidth_3db, fit_lead, lead_zero, peaking_db, step_response
from haber_lume.raw import read_raw

FREQ = np.logspace(3, 9, 241)


def lead(gain, zero, pole, freq=FREQ):
    s = 2j * np.pi * freq
    return gain * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


def test_first_order_bandwidth_from_ngspice(rc_raw):
    plot = read_raw(rc_raw[0])[0]
    assert bandwidth_3db(plot.scale, plot["rc"]) == pytest.approx(1e6, rel=0.005)
    assert peaking_db(plot.scale, plot["rc"]) == pytest.approx(0, abs=1e-3)


def test_first_order_bandwidth_factor_of_two():
    pole = 3.3e6
    response = 1 / (1 + 1j * FREQ / pole)
    assert bandwidth_3db(FREQ, response) == pytest.approx(pole, rel=0.005)
    assert bandwidth_3db(FREQ, 1 / (1 + 1j * FREQ / (2 * pole))) == pytest.approx(2 * pole, rel=0.005)


def test_lead_from_ngspice(rc_raw):
    plot = read_raw(rc_raw[0])[0]
    fit = lead_zero(plot.scale, plot["lead"], band=(1e4, 2e7))
    assert fit.zero_hz == pytest.approx(2e6, rel=0.002)
    assert fit.pole_hz == pytest.approx(6e6, rel=0.002)
    assert fit.gain == pytest.approx(1 / 3, rel=0.002)


def test_lead_zero_factor_of_two():
    for zero in (0.7e6, 1.4e6, 5e6, 10e6):
        fit = lead_zero(FREQ, lead(1 / 12, zero, 12 * zero), band=(zero / 20, zero * 2))
        assert fit.zero_hz == pytest.approx(zero, rel=1e-4)


def test_right_half_plane_zero_fails():
    s = 2j * np.pi * FREQ
    wrong = (-50e-6 + s * 1.59e-12) / (600e-6 + s * 2.04e-12)
    fit = fit_lead(FREQ, wrong, band=(2.5e5, 1e7))
    assert fit.zero_hz < 0 and fit.gain < 0
    with pytest.raises(MeasureError):
        lead_zero(FREQ, wrong, band=(2.5e5, 1e7))


def test_right_half_plane_zero_with_positive_gain_fails():
    response = lead(1 / 12, -5e6, 60e6)
    with pytest.raises(MeasureError, match="right-half-plane"):
        lead_zero(FREQ, response, band=(2.5e5, 1e7))


def test_same_magnitude_different_sign_told_apart():
    right = lead(1 / 12, 5e6, 60e6)
    wrong = lead(-1 / 12, -5e6, 60e6)
    np.testing.assert_allclose(abs(right), abs(wrong))
    assert lead_zero(FREQ, right).zero_hz == pytest.approx(5e6, rel=1e-4)
    with pytest.raises(MeasureError):
        lead_zero(FREQ, wrong)


def test_peaking_picks_the_highest_peak_in_either_order():
    base = 1 / (1 + 1j * FREQ / 5e9)
    bump_low = 1 + 0.2 * np.exp(-((np.log10(FREQ) - 6) ** 2) / 0.01)
    bump_high = 1 + 0.05 * np.exp(-((np.log10(FREQ) - 7) ** 2) / 0.01)
    first = base * bump_low * bump_high
    assert peaking_db(FREQ, first) == pytest.approx(20 * np.log10(1.2), abs=0.02)
    bump_low = 1 + 0.05 * np.exp(-((np.log10(FREQ) - 6) ** 2) / 0.01)
    bump_high = 1 + 0.2 * np.exp(-((np.log10(FREQ) - 7) ** 2) / 0.01)
    second = base * bump_low * bump_high
    assert peaking_db(FREQ, second) == pytest.approx(20 * np.log10(1.2), abs=0.02)


def test_bandwidth_takes_the_first_fall():
    # a dip below -3 dB at 2 MHz, then a recovery: the first fall counts
    dip = 1 - 0.4 * np.exp(-((np.log10(FREQ) - np.log10(2e6)) ** 2) / 0.002)
    response = dip / (1 + 1j * FREQ / 100e6)
    assert bandwidth_3db(FREQ, response) < 2.1e6


def test_negative_dc_gain_fails_bandwidth():
    with pytest.raises(MeasureError):
        bandwidth_3db(FREQ, -1 / (1 + 1j * FREQ / 1e6))


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        bandwidth_3db(FREQ[:10], np.ones(9))
    with pytest.raises(MeasureError):
        bandwidth_3db(FREQ[::-1], np.ones_like(FREQ))
    nan = np.ones_like(FREQ, dtype=complex)
    nan[7] = np.nan
    with pytest.raises(MeasureError):
        peaking_db(FREQ, nan)
    with pytest.raises(MeasureError):
        bandwidth_3db(FREQ, np.ones_like(FREQ))


def test_zero_error_is_a_magnitude():
    # code 1 built with a 2.8 pF step holds 4.39 pF and sits 32% low
    low = 50e-6 / (2 * np.pi * 4.39e-12)
    assert zero_error_pct(low, 1) == pytest.approx(31.9, abs=0.2)
    assert zero_error_pct(low, 1) > 30
    high = nominal_zero(3) * 1.35
    assert zero_error_pct(high, 3) == pytest.approx(35, abs=1e-6)


def test_nominal_zeros():
    expected = [5.00, 2.66, 1.81, 1.37, 1.11, 0.93, 0.80, 0.70]
    for code, zero in enumerate(expected):
        assert nominal_zero(code) / 1e6 == pytest.approx(zero, abs=0.006)
    with pytest.raises(ValueError):
        nominal_zero(8)


STEP_TIME = np.linspace(0, 2e-6, 4001)


def first_order_step(tau, size=1.0, start=100e-9, offset=0.3):
    late = np.clip(STEP_TIME - start, 0, None)
    return offset + size * (1 - np.exp(-late / tau))


def second_order_step(zeta, f_natural, start=100e-9):
    late = np.clip(STEP_TIME - start, 0, None)
    wn = 2 * np.pi * f_natural
    wd = wn * np.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * late) * (np.cos(wd * late) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * late))


def test_first_order_step_settles_in_four_time_constants():
    tau = 20e-9
    step = step_response(STEP_TIME, first_order_step(tau), 100e-9, 2e-6)
    assert step.size == pytest.approx(1.0, rel=1e-4)
    assert step.overshoot_pct == pytest.approx(0, abs=1e-6)
    assert step.settle == pytest.approx(tau * np.log(50), rel=0.02)


def test_step_settling_factor_of_two():
    slow = step_response(STEP_TIME, first_order_step(40e-9), 100e-9, 2e-6)
    fast = step_response(STEP_TIME, first_order_step(20e-9), 100e-9, 2e-6)
    assert slow.settle == pytest.approx(2 * fast.settle, rel=0.03)


def test_second_order_overshoot():
    # zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%
    step = step_response(STEP_TIME, second_order_step(0.5, 10e6), 100e-9, 2e-6)
    assert step.overshoot_pct == pytest.approx(16.3, abs=0.2)
    lighter = step_response(STEP_TIME, second_order_step(0.7, 10e6), 100e-9, 2e-6)
    assert lighter.overshoot_pct == pytest.approx(4.6, abs=0.2)


def test_falling_step_keeps_its_sign():
    wave = 1.0 - second_order_step(0.5, 10e6)
    step = step_response(STEP_TIME, wave, 100e-9, 2e-6)
    assert step.size == pytest.approx(-1.0, rel=1e-3)
    assert step.overshoot_pct == pytest.approx(16.3, abs=0.2)


def test_unsettled_step_fails():
    with pytest.raises(MeasureError):
        step_response(STEP_TIME, first_order_step(1e-6), 100e-9, 2e-6)


def test_garbled_step_fails():
    wave = first_order_step(20e-9)
    wave[300] = np.nan
    with pytest.raises(MeasureError):
        step_response(STEP_TIME, wave, 100e-9, 2e-6)
    with pytest.raises(MeasureError):
        step_response(STEP_TIME, wave[:-5], 100e-9, 2e-6)
    with pytest.raises(MeasureError):
        step_response(STEP_TIME, np.full_like(STEP_TIME, 0.3), 100e-9, 2e-6)
    with pytest.raises(MeasureError):
        step_response(STEP_TIME, first_order_step(20e-9), 100e-9, 3e-6)
