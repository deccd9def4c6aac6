import shutil

import numpy as np
import pytest

from haber_lume.measure import MeasureError
from haber_lume.noise import Noise, check_loads, integrated_rms, q_factor, read_noise

BOLTZMANN = 1.380649e-23
ROOM = 300.15
FREQ = np.logspace(3, 9, 121)


def copy_run(rc_noise, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(rc_noise, folder)
    return folder


def edit_log(folder, old, new):
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def test_white_noise_integrates_to_its_rms():
    density = np.full_like(FREQ, 10e-9)
    assert integrated_rms(FREQ, density) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-9)


def test_white_noise_factor_of_two():
    once = integrated_rms(FREQ, np.full_like(FREQ, 10e-9))
    assert integrated_rms(FREQ, np.full_like(FREQ, 20e-9)) == pytest.approx(2 * once, rel=1e-9)
    wide = np.logspace(3, np.log10(4e9), 121)
    assert integrated_rms(wide, np.full_like(wide, 10e-9)) == pytest.approx(2 * once, rel=1e-5)


def test_flicker_and_pole_integrate_to_their_formulas():
    flicker = np.sqrt(1e-12 / FREQ)
    assert integrated_rms(FREQ, flicker) == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-9)
    steep = 1e-6 / FREQ
    assert integrated_rms(FREQ, steep) == pytest.approx(1e-6 * np.sqrt(1 / 1e3 - 1 / 1e9), rel=1e-9)
    pole = 1e6
    lorentzian = 10e-9 / np.sqrt(1 + (FREQ / pole) ** 2)
    exact = 10e-9 * np.sqrt(pole * (np.arctan(1e9 / pole) - np.arctan(1e3 / pole)))
    assert integrated_rms(FREQ, lorentzian) == pytest.approx(exact, rel=1e-3)


def test_segment_at_zero_stays_linear():
    density = np.array([0.0, 1e-9, 1e-9])
    freq = np.array([1e3, 2e3, 3e3])
    assert integrated_rms(freq, density) == pytest.approx(1e-9 * np.sqrt(500 + 1000), rel=1e-9)


def test_garbled_density_fails():
    density = np.full_like(FREQ, 10e-9)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ[:-1], density)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ[::-1], density)
    with pytest.raises(MeasureError):
        integrated_rms(FREQ[:1], density[:1])
    bad = density.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, bad)
    bad[40] = -1e-9
    with pytest.raises(MeasureError):
        integrated_rms(FREQ, bad)


def test_rc_noise_from_ngspice(rc_noise):
    # only Ra is noisy: 4kT Ra (Rpar/Ra)^2 through the pole of Rpar and C, Rpar = 500 ohm
    pole = 1 / (2 * np.pi * 500 * 1e-9)
    exact = np.sqrt(4 * BOLTZMANN * ROOM * 500**2 / 1e3 * pole * (np.arctan(1e9 / pole) - np.arctan(1e3 / pole)))
    noise = check_loads(read_noise(rc_noise))
    assert noise.output == pytest.approx(exact, rel=1e-3)
    assert noise.output == pytest.approx(np.sqrt(BOLTZMANN * ROOM / 1e-9 / 2), rel=0.005)
    assert noise.chain_gain == pytest.approx(0.5, rel=1e-4)
    assert noise.input_referred == pytest.approx(2 * noise.output, rel=1e-4)
    assert noise.loads == pytest.approx((noise.output, noise.output), rel=1e-9)


@pytest.mark.parametrize("name", ["run.log", "ber_noise.raw"])
def test_missing_noise_output_fails(rc_noise, tmp_path, name):
    folder = copy_run(rc_noise, tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        read_noise(folder)


def test_truncated_noise_output_fails(rc_noise, tmp_path):
    folder = copy_run(rc_noise, tmp_path)
    raw = folder / "ber_noise.raw"
    blob = raw.read_bytes()
    raw.write_bytes(blob[: len(blob) - 40])
    with pytest.raises(MeasureError):
        read_noise(folder)


def test_raw_without_load_vectors_fails(rc_noise, tmp_path):
    folder = copy_run(rc_noise, tmp_path)
    raw = folder / "ber_noise.raw"
    raw.write_bytes(raw.read_bytes().replace(b"\tload2\t", b"\tother\t"))
    with pytest.raises(MeasureError):
        read_noise(folder)


@pytest.mark.parametrize("old, new", [
    ("chain_gain = ", "chain gain = "),
    ("chain_gain = ", "chain_gain = nan\nchain_gain = "),
    ("chain_gain = 0.", "chain_gain = x0."),
    ("chain_gain = 0.", "chain_gain = -0."),
    ("onoise_total = ", "onoise_totl = "),
    ("onoise_total = 1.", "onoise_total = 2."),
    ("Using SPARSE 1.3", "Using KLU"),
])
def test_garbled_noise_log_fails(rc_noise, tmp_path, old, new):
    folder = copy_run(rc_noise, tmp_path)
    edit_log(folder, old, new)
    with pytest.raises(MeasureError):
        read_noise(folder)


def test_silent_load_fails():
    assert check_loads(Noise(1.9e-3, 0.8, (2.1e-4, 2.1e-4))).load_total == pytest.approx(2.1e-4 * np.sqrt(2))
    with pytest.raises(MeasureError, match="xrl1, xrl2"):
        check_loads(Noise(1.9e-3, 0.8, (2.1e-4, 0.0)))
    with pytest.raises(MeasureError):
        check_loads(Noise(1.9e-3, 0.8, (2.1e-4,)))


def test_q_factor():
    assert q_factor(64e-3, 2e-3) == pytest.approx(16)
    assert q_factor(128e-3, 2e-3) == pytest.approx(2 * q_factor(64e-3, 2e-3))
    assert q_factor(64e-3, 4e-3) == pytest.approx(8)
    assert q_factor(-10e-3, 2e-3) == pytest.approx(-2.5)
    with pytest.raises(MeasureError):
        q_factor(64e-3, 0.0)
    with pytest.raises(MeasureError):
        q_factor(64e-3, np.nan)
    with pytest.raises(MeasureError):
        q_factor(np.inf, 2e-3)
