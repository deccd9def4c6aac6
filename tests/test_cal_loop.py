import numpy as np
import pytest

from haber_lume.cal_loop import (
    HeaderError,
    noise_samples,
    noisy_top,
    pwl_density,
    pwl_sigma,
    pwl_source,
    quiet_source,
    rising_edge,
    same_die,
    sample_header,
)
from haber_lume.cal_loop_record import samples, table
from haber_lume.cosim import signed_trim
from haber_lume.measure import MeasureError
from haber_lume.noise import integrated_rms
from haber_lume.yield_record import RecordError

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

NOMINAL_TT = f"""\
* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vcm_in=0.9
"""

# as signoff wrote it for make yield's sample 14 at tt
SAMPLE_TT = f"""\
* tt sample 14
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=14 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vcm_in=0.9
"""

TOP = """\
* haber-lume top level
.subckt haber_lume inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd vss
Xbuffer gp gn ap an ib_sf vdd vss sf_buffer
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xcal inp inn cal gp gn vdd vss cal_mux
Xtrim op on trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_amp vdd vss trim_dac
.ends haber_lume
"""


# SAMPLE HEADER
def test_nominal_header_becomes_the_yield_sample():
    assert sample_header(NOMINAL_TT, 14) == SAMPLE_TT


def test_ff_cold_sections_take_their_mismatch_names():
    nominal = NOMINAL_TT.replace("* tt", "* ff_cold").replace("mos_tt", "mos_ff").replace("_typ", "_bcs")
    sample = sample_header(nominal, 14)
    assert "mos_ff_mismatch" in sample and "res_bcs_mismatch" in sample and "hbt_bcs_mismatch" in sample
    assert "dio_tt\n" in sample
    assert sample.startswith("* ff_cold sample 14\n")


def test_a_header_under_a_parameter_sweep_keeps_its_parameters():
    sample = sample_header(NOMINAL_TT.replace("* tt\n", "* tt fchan=1000000.0\n"), 14)
    assert sample.startswith("* tt fchan=1000000.0 sample 14\n")


def test_header_already_a_sample_is_refused():
    with pytest.raises(HeaderError):
        sample_header(SAMPLE_TT, 14)


@pytest.mark.parametrize("edit", [
    ("cornerCAP.lib cap_typ\n", ""),  # a library missing
    (".option seed=1 method=gear", ".option method=gear"),  # no seed
    ("dio_tt", "dio_tt_stat\n.lib /x/cornerMOSlv.lib mos_tt"),  # a library twice
    ("cornerHBT.lib hbt_typ", "cornerHBT.lib hbt_typ_stat"),  # not a nominal section
    (".temp 27", ".lib /x/other.lib typ\n.temp 27"),  # an unknown library
    ("* tt\n", ""),  # no corner name first
])
def test_unexpected_header_is_refused(edit):
    old, new = edit
    assert old in NOMINAL_TT
    with pytest.raises(HeaderError):
        sample_header(NOMINAL_TT.replace(old, new), 14)


# TOP WITH A NOISE SOURCE
def test_source_sits_between_cal_mux_and_the_follower():
    copy = noisy_top(TOP, quiet_source()).splitlines()
    assert "Xcal inp inn cal gp gn_cal vdd vss cal_mux" in copy
    assert "Xbuffer gp gn ap an ib_sf vdd vss sf_buffer" in copy
    source = copy.index("Vnoise gn gn_cal dc 0 ac 1")
    assert copy[source + 1].startswith(".ends")
    # instances keep their order, so a mismatch sample draws the same devices
    instances = [line.split()[0] for line in copy if line.startswith("X")]
    assert instances == ["Xbuffer", "Xamp", "Xcal", "Xtrim"]


def test_pwl_source_goes_in_whole_before_ends():
    source = pwl_source([0.0, 1e-9, 2e-9], [0.0, 1e-3, -1e-3], per_line=2)
    copy = noisy_top(TOP, source).splitlines()
    start = copy.index("Bnoise gn gn_cal v = pwl(time,")
    assert copy[start + 3].startswith(".ends")


@pytest.mark.parametrize("old, new", [
    ("Xcal inp inn cal gp gn vdd vss cal_mux\n", ""),
    ("Xcal inp inn cal gp gn vdd", "Xcal inp inn cal gn gp vdd"),
    ("Xcal inp inn cal gp gn vdd vss cal_mux", "Xcal inp inn cal gp gn vdd vss cal_mux2"),
    ("Xtrim", "Xcal"),
])
def test_unexpected_top_is_refused(old, new):
    with pytest.raises(MeasureError):
        noisy_top(TOP.replace(old, new), quiet_source())


def test_pwl_lines_hold_every_point():
    times = np.arange(14) * 0.5e-9
    values = np.linspace(-1e-3, 1e-3, 14)
    text = pwl_source(times, values, per_line=4)
    lines = text.splitlines()
    assert lines[0] == "Bnoise gn gn_cal v = pwl(time,"
    assert all(line.startswith("+ ") for line in lines[1:])
    assert lines[-1].endswith(")") and all(line.endswith(",") for line in lines[1:-1])
    words = " ".join(line.removeprefix("+ ") for line in lines[1:]).removesuffix(")").split(",")
    assert np.allclose(np.array(words, dtype=float).reshape(-1, 2), np.column_stack((times, values)))


def test_noise_starts_at_zero_and_is_seeded():
    times, values = noise_samples(1e-3, 0.5e-9, 100e-9, 200e-9)
    assert times[0] == 0 and values[0] == 0 and values[1] == 0
    assert times[1] == pytest.approx(100e-9)
    assert times[-1] >= 200e-9
    assert np.all(np.diff(times) > 0)
    again = noise_samples(1e-3, 0.5e-9, 100e-9, 200e-9)[1]
    assert np.array_equal(values, again)


# NOISE SIZING
def test_straight_lines_carry_two_thirds_of_the_sample_variance():
    step = 0.5e-9
    freq = np.logspace(3, 13, 4001)
    power = integrated_rms(freq, pwl_density(freq, step)) ** 2
    assert power == pytest.approx(2 / 3, rel=2e-3)


def test_sigma_through_a_single_pole():
    # far below 1/step the source is white at 2 sigma^2 step, and a pole passes pi/2 fp of it
    step = 0.5e-9
    pole = 1e6
    freq = np.logspace(3, 9, 121)
    gain = 3.0 / np.sqrt(1 + (freq / pole) ** 2)
    inoise = np.full_like(freq, 2e-9)
    target = 1e-3
    sigma = pwl_sigma(freq, inoise * gain, inoise, target, step)
    band = np.arctan(1e9 / pole) - np.arctan(1e3 / pole)
    expected = target / (3.0 * np.sqrt(2 * step * pole * band))
    assert sigma == pytest.approx(expected, rel=1e-3)


def test_sigma_scales_with_the_target_and_not_with_inoise():
    freq = np.logspace(3, 9, 121)
    onoise = np.full_like(freq, 50e-9)
    one = pwl_sigma(freq, onoise, np.full_like(freq, 10e-9), 1e-3, 0.5e-9)
    assert pwl_sigma(freq, 2 * onoise, np.full_like(freq, 20e-9), 2e-3, 0.5e-9) == pytest.approx(2 * one)


def test_sigma_refuses_a_zero_input_noise():
    freq = np.logspace(3, 9, 121)
    inoise = np.full_like(freq, 1e-9)
    inoise[5] = 0
    with pytest.raises(MeasureError):
        pwl_sigma(freq, np.full_like(freq, 1e-9), inoise, 1e-3, 0.5e-9)


# PINS AND EDGES
def test_trim_pins_decode_sign_and_magnitude():
    vdd = 1.2
    low, high = 0.0, vdd
    magnitude = [low, low, low, low, low, high, low]  # 32
    assert signed_trim(low, magnitude, vdd / 2) == 32
    assert signed_trim(high, magnitude, vdd / 2) == -32
    assert signed_trim(high, [high] * 7, vdd / 2) == -127


def test_rising_edge_is_interpolated_after_the_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    level = np.array([0.0, 1.2, 0.0, 0.0, 0.3, 0.9])
    assert rising_edge(time, level, 0.6) == pytest.approx(0.5)
    assert rising_edge(time, level, 0.6, after=1.5) == pytest.approx(4.5)
    assert rising_edge(time, np.zeros(6), 0.6) is None


def test_runs_of_different_dies_are_refused():
    assert same_die({"a": -17.4713, "b": -17.4713}) == pytest.approx(0)
    with pytest.raises(MeasureError):
        same_die({"a": -17.4713, "b": -17.4813})


# RECORD OF MORE DIES
def write_sample(base, seed, residual_lsb=0.3, printed_seed=None):
    folder = base / "spec" / "cal_loop" / f"tt_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(SAMPLE_TT.replace("seed=14", f"seed={seed}"))
    figures = {"seed": printed_seed or seed, "offset_mv": -3.0, "op_first_bit_mv": -38.3667, "trim_code": 3,
               "residual_mv": 0.2, "lsb_mv": 1.1, "residual_lsb": residual_lsb, "cal_bits": 441.6,
               "input_noise_sigma_mv": 0.54, "transient_cpu_s": 800}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_record_lists_every_sample(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2, residual_lsb=2.5)
    text = table("tt", samples(tmp_path, "tt", 2))
    assert "1 of 2 samples above 2 LSB" in text and "(seed 2)" in text


def test_record_refuses_a_missing_sample_or_seed(tmp_path):
    write_sample(tmp_path, 1)
    with pytest.raises(RecordError):
        samples(tmp_path, "tt", 2)
    write_sample(tmp_path, 2, printed_seed=14)
    with pytest.raises(RecordError):
        samples(tmp_path, "tt", 2)
