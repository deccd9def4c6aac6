import re
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, check_sweep
from .raw import RawError, read_raw

TEMPLATE = "benches/ber_noise.sp"
BAND = (1e3, 1e9)
LOADS = ("load1", "load2")


@dataclass
class Noise:
    output: float  # rms at op,on over the band, volts
    chain_gain: float  # inp,inn to op,on at 1 kHz
    loads: tuple  # rms at op,on of each post_amp load's thermal noise, volts

    @property
    def input_referred(self):
        return self.output / self.chain_gain

    @property
    def load_total(self):
        return float(np.sqrt(np.sum(np.square(self.loads))))


def integrated_rms(freq, density):
    """Rms of a noise density in V/sqrt(Hz) over its sweep.

    Between points the power density follows a power law of frequency, as in
    ngspice's own total, so a white or 1/f density on a log sweep is exact.
    """
    freq, density = check_sweep(freq, density, kind=float, least=2, name="noise density")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")

    power = density**2
    f1, f2 = freq[:-1], freq[1:]
    p1, p2 = power[:-1], power[1:]
    area = (p1 + p2) / 2 * (f2 - f1)

    # power law where both ends are above zero; a segment that touches zero stays linear
    law = (p1 > 0) & (p2 > 0)
    ratio = f2[law] / f1[law]
    exponent = np.log(p2[law] / p1[law]) / np.log(ratio) + 1
    start = p1[law] * f1[law]
    inverse = np.abs(exponent) < 1e-9
    safe = np.where(inverse, 1.0, exponent)
    area[law] = np.where(inverse, start * np.log(ratio), start * (ratio**safe - 1) / safe)
    return float(np.sqrt(np.sum(area)))


def logged(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the noise run printed {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_noise(folder):
    """Output noise, chain gain and load noise of one run of the noise deck."""
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"no noise log: {error}") from None
    if re.search(r"^Using KLU", log, re.MULTILINE):
        raise MeasureError("the noise run used KLU, which gives wrong noise densities")
    gain = logged(log, "chain_gain")
    if gain <= 0:
        raise MeasureError(f"chain gain {gain:.4g} is not above zero")
    spice_total = logged(log, "onoise_total")

    try:
        plot = read_raw(folder / "ber_noise.raw")[0]
        freq = plot.scale
        spectrum = plot["onoise_spectrum"]
        loads = [plot[name] for name in LOADS]
    except RawError as error:
        raise MeasureError(f"noise output: {error}") from None
    output = band_rms(freq, spectrum, spice_total)
    return Noise(output, gain, tuple(integrated_rms(freq, load) for load in loads))


def band_rms(freq, spectrum, spice_total):
    """Rms of an output spectrum over BAND, checked against the sweep's ends and ngspice's own total."""
    if not np.allclose((freq[0], freq[-1]), BAND, rtol=1e-6):
        raise MeasureError(f"noise sweep runs {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {BAND[0]:g} to {BAND[1]:g}")
    output = integrated_rms(freq, spectrum)
    # ngspice echoes its total to four digits
    if not np.isclose(output, spice_total, rtol=0.01):
        raise MeasureError(f"integrated noise {output:.4g} V disagrees with ngspice's total {spice_total:.4g} V")
    return output


def check_loads(noise):
    """Refuse a run in which a post_amp load resistor makes no thermal noise."""
    if len(noise.loads) != len(LOADS) or min(noise.loads) <= 0:
        raise MeasureError("the post_amp loads xrl1, xrl2 show no thermal noise at op,on")
    return noise


def chain_noise(setup, code, pole, cal=0):
    """Noise of the chain at one code behind the channel, its loads checked.

    With cal high the output noise is that of the shorted input, and the gain
    that refers it to the input is still taken with cal low.
    """
    folder = setup.run("noise_cal" if cal else "noise", TEMPLATE, {"code": code, "fchan": pole, "cal": cal})
    return check_loads(read_noise(folder))


def q_factor(eye_height, noise_rms):
    """Half the eye height over the rms noise at the same node."""
    if not np.isfinite(eye_height):
        raise MeasureError("eye height is not finite")
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise MeasureError(f"rms noise {noise_rms:.4g} is not above zero")
    return eye_height / 2 / noise_rms
