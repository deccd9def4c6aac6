from dataclasses import dataclass

import numpy as np


class BitError(ValueError):
    """The waveform cannot be read as a bit stream."""


def lfsr(order, length, seed):
    """Fibonacci LFSR of x^order + x^(order-1) + 1, first bit first."""
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit value")
    state = seed
    bits = []
    for _ in range(length):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return np.array(bits, dtype=int)


def prbs7(length=127, seed=0x7F):
    """PRBS7 from x^7 + x^6 + 1."""
    return lfsr(7, length, seed)


def prbs15(length=32767, seed=0x7FFF):
    """PRBS15 from x^15 + x^14 + 1."""
    return lfsr(15, length, seed)


def pwl_points(bits, bit_time, edge, low, high, start=0.0):
    """Corner points of an NRZ waveform with straight edges centred on bit borders."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        border = start + index * bit_time
        before = high if bits[index - 1] else low
        after = high if bits[index] else low
        points.append((border - edge / 2, before))
        points.append((border + edge / 2, after))
    return points


@dataclass
class BitCount:
    errors: int
    bits: int
    latency_bits: int
    phase_ui: float  # sampling point within the bit, as a share of a bit time
    height: float  # lowest one less highest zero at the sampling point
    width_ui: float  # one bit less the peak-to-peak spread of the crossings


def count_errors(time, wave, threshold, sent, bit_time, start, max_latency_bits=8):
    """Count errors of a received NRZ waveform against the bits sent.

    Bit k of `sent` starts at start + k bit_time at the transmitter. The
    receiver samples every bit at the middle of its eye, found from the mean
    phase of the crossings, and the latency is the whole number of bits that
    best aligns the stream. Inversion is never searched for, so an inverted
    stream counts as errors.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise BitError("time and waveform differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BitError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BitError("time must rise")
    if bit_time <= 0 or len(sent) == 0:
        raise BitError("no bits to count")
    stop = start + (len(sent) + max_latency_bits + 1) * bit_time
    if time[0] > start or time[-1] < stop:
        raise BitError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, needs {start:.4g} to {stop:.4g} s")

    # eye centre from crossings inside the window
    window = (time >= start) & (time <= stop)
    high = wave[window] > threshold
    crossing = np.nonzero(high[1:] != high[:-1])[0]
    if len(crossing) == 0:
        raise BitError("output never crosses the threshold in the window")
    t_win = time[window]
    w_win = wave[window]
    t_cross = t_win[crossing] + (threshold - w_win[crossing]) * (t_win[crossing + 1] - t_win[crossing]) / (
        w_win[crossing + 1] - w_win[crossing]
    )
    angle = 2 * np.pi * ((t_cross - start) / bit_time % 1.0)
    mean_phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1.0
    phase = (mean_phase + 0.5) % 1.0
    spread = ((t_cross - start) / bit_time - mean_phase + 0.5) % 1.0 - 0.5
    width = 1.0 - (spread.max() - spread.min())

    best = None
    for latency in range(max_latency_bits + 1):
        sample_times = start + (np.arange(len(sent)) + latency + phase) * bit_time
        sampled = np.interp(sample_times, time, wave)
        received = (sampled > threshold).astype(int)
        errors = int(np.sum(received != sent))
        if best is None or errors < best.errors:
            ones, zeros = sampled[sent == 1], sampled[sent == 0]
            height = (ones.min() if len(ones) else np.inf) - (zeros.max() if len(zeros) else -np.inf)
            best = BitCount(errors, len(sent), latency, float(phase), float(height), float(width))
    return best
