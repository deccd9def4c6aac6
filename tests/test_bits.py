import numpy as np
import pytest

from haber_lume.ber import nearest_code
from haber_lume.bits import BitError, count_errors, prbs7, prbs15, pwl_points
from haber_lume.measure import MeasureError

BIT = 10e-9


def waveform(bits, delay=3.3e-9, edge=1e-9, step=0.05e-9, low=0.0, high=1.2):
    points = pwl_points(bits, BIT, edge, low, high)
    times = np.array([p[0] for p in points]) + delay
    levels = np.array([p[1] for p in points])
    time = np.arange(0, len(bits) * BIT, step)
    return time, np.interp(time, times, levels)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.nonzero(np.diff(np.concatenate([[2], bits[:127], [2]])))[0])
    assert runs.max() == 7


def test_clean_stream_has_no_errors():
    sent = prbs7()
    bits = np.concatenate([sent, sent, sent[:20]])
    for delay in (0.5e-9, 3.3e-9, 9.7e-9, 23e-9):
        time, wave = waveform(bits, delay=delay)
        count = count_errors(time, wave, 0.6, sent, BIT, 127 * BIT)
        assert count.errors == 0
        assert count.latency_bits == int((delay + 0.5 * BIT) // BIT)


def test_inverted_stream_counts_as_errors():
    sent = prbs7()
    bits = np.concatenate([sent, sent, sent[:20]])
    time, wave = waveform(1 - bits)
    count = count_errors(time, wave, 0.6, sent, BIT, 127 * BIT)
    assert count.errors > 50


def test_single_flipped_bit_is_one_error():
    sent = prbs7()
    bits = np.concatenate([sent, sent, sent[:20]])
    bits[127 + 40] ^= 1
    time, wave = waveform(bits)
    assert count_errors(time, wave, 0.6, sent, BIT, 127 * BIT).errors == 1


def test_stuck_output_fails_or_counts():
    sent = prbs7()
    time = np.arange(0, 300 * BIT, 0.1e-9)
    with pytest.raises(BitError):
        count_errors(time, np.zeros_like(time), 0.6, sent, BIT, 127 * BIT)


def test_short_or_garbled_waveform_fails():
    sent = prbs7()
    time, wave = waveform(sent)
    with pytest.raises(BitError):
        count_errors(time, wave, 0.6, sent, BIT, 127 * BIT)
    bits = np.concatenate([sent, sent, sent[:20]])
    time, wave = waveform(bits)
    wave[100] = np.nan
    with pytest.raises(BitError):
        count_errors(time, wave, 0.6, sent, BIT, 127 * BIT)
    with pytest.raises(BitError):
        count_errors(time[::-1], wave, 0.6, sent, BIT, 127 * BIT)


def test_nearest_code_either_order():
    assert nearest_code({0: 4.2e6, 1: 2.9e6}) == 0
    assert nearest_code({1: 2.9e6, 0: 4.2e6}) == 0
    assert nearest_code({0: 6.4e6, 1: 4.6e6}) == 1
    assert nearest_code({1: 4.6e6, 0: 6.4e6}) == 1
    with pytest.raises(MeasureError):
        nearest_code({})


def test_eye_height_and_width():
    sent = prbs7()
    bits = np.concatenate([sent, sent, sent[:20]])
    time, wave = waveform(bits, low=-0.03, high=0.03, edge=2e-9)
    count = count_errors(time, wave, 0.0, sent, BIT, 127 * BIT)
    assert count.errors == 0
    assert count.height == pytest.approx(0.06, rel=1e-3)
    assert count.width_ui == pytest.approx(1.0, abs=0.01)


def test_eye_width_shrinks_with_jitter():
    sent = prbs7()
    bits = np.concatenate([sent, sent, sent[:20]])
    points = pwl_points(bits, BIT, 1e-9, 0.0, 1.2)
    times = np.array([p[0] for p in points]) + 3e-9
    late = np.searchsorted(times, 150 * BIT)
    times[late:late + 2] += 2e-9  # one edge inside the window, 0.2 UI late
    levels = np.array([p[1] for p in points])
    time = np.arange(0, len(bits) * BIT, 0.05e-9)
    count = count_errors(time, np.interp(time, times, levels), 0.6, sent, BIT, 127 * BIT)
    assert count.width_ui == pytest.approx(0.8, abs=0.02)


def test_nearest_code_by_magnitude_of_a_wrong_sign_zero():
    zeros = {0: -4.8e6, 1: -2.6e6, 7: -0.7e6}
    assert nearest_code(zeros) == 0


def test_prbs15_period_and_longest_run():
    bits = prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate(([-1], bits[:32767], [-1])))))
    assert runs.max() == 15
