import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haber_lume import model
from haber_lume.measure import MeasureError
from haber_lume.raw import RawError, read_raw

ROOT = Path(__file__).resolve().parent.parent
UNIT_LOG = "cm_eq_mv = 380.1\ngm_us = 47.9\ngm_shared_us = 47.8\nro_kohm = 4500\ncout_ff = 6.5\n"


class FakeSetup:
    """Stands in for a signoff run: every deck 'runs' by writing the given files."""

    def __init__(self, folder, files):
        self.folder = folder
        self.files = files

    def run(self, name, template, params=None, osdi=()):
        work = self.folder / name
        work.mkdir(exist_ok=True)
        for file, text in self.files.items():
            (work / file).write_text(text)
        return work


PARAMS = dict(follower_gain=0.85, follower_rout=150.0, gm1=50e-6, gm_unit=45e-6, ro=4e6, cout=7e-15,
              ca_fixed=1.6e-12, ca_step=1.4e-12, cp=0.25e-12, cp_step=0.01e-12, amp_gain=11.0, amp_pole=250e6,
              trim_current=48e-9, slicer_range=0.25e-3, slicer_pole=90e6, switch_r=430.0)


# BANDWIDTH ERROR
def test_model_too_low_reads_as_its_magnitude():
    assert model.bw_error_pct(40e6, 50e6) == pytest.approx(20.0)
    assert model.bw_error_pct(60e6, 50e6) == pytest.approx(20.0)


def test_factor_of_two_shows():
    assert model.bw_error_pct(25e6, 50e6) == pytest.approx(50.0)
    assert model.bw_error_pct(100e6, 50e6) == pytest.approx(100.0)


def test_bandwidth_error_refuses_nonsense():
    for pair in ((0.0, 50e6), (50e6, -1.0), (float("nan"), 50e6)):
        with pytest.raises(MeasureError):
            model.bw_error_pct(*pair)


def test_worst_code_in_either_order():
    assert model.worst({0: 3.5, 7: 1.2}) == (0, 3.5)
    assert model.worst({7: 1.2, 0: 3.5}) == (0, 3.5)
    assert model.worst({0: 1.2, 7: 3.5}) == (7, 3.5)
    assert model.worst({7: 3.5, 0: 1.2}) == (7, 3.5)
    with pytest.raises(MeasureError):
        model.worst({})


# PARAMETER RUNS
def test_unit_run_is_read(tmp_path):
    figures = model.unit(FakeSetup(tmp_path, {"run.log": UNIT_LOG}), 0.55)
    assert figures["gm1"] == pytest.approx(47.9e-6)
    assert figures["ro"] == pytest.approx(4.5e6)
    assert figures["cout"] == pytest.approx(6.5e-15)


@pytest.mark.parametrize("log", [
    UNIT_LOG.replace("ro_kohm = 4500\n", ""),
    UNIT_LOG.replace("gm_us = 47.9", "gm_us = 47.9.1"),
    UNIT_LOG.replace("cout_ff = 6.5", "cout_ff = nan"),
    UNIT_LOG + "gm_us = 12.0\n",
    UNIT_LOG.replace("ro_kohm = 4500", "ro_kohm = -4500"),
    "",
])
def test_missing_or_garbled_unit_run_fails(tmp_path, log):
    with pytest.raises(MeasureError):
        model.unit(FakeSetup(tmp_path, {"run.log": log}), 0.55)


def test_parts_run_without_its_raw_file_fails(tmp_path):
    log = "ap_level_mv = 550\neq_level_mv = 380\nfollower_gain = 0.85\nfollower_rout_ohm = 120\n"
    with pytest.raises(RawError):
        model.parts(FakeSetup(tmp_path, {"run.log": log}), 0, 40e6)


def test_parts_run_with_a_garbled_figure_fails(tmp_path):
    log = "ap_level_mv = 550\neq_level_mv = 380\nfollower_gain = 0.85\nfollower_rout_ohm = ohm\n"
    with pytest.raises(MeasureError):
        model.parts(FakeSetup(tmp_path, {"run.log": log}), 0, 40e6)


def test_one_pole_amplifier():
    freq = np.logspace(5, 10, 201)
    gain, pole = model.amplifier(freq, 11.5 / (1 + 1j * freq / 300e6))
    assert gain == pytest.approx(11.5, rel=1e-3)
    assert pole == pytest.approx(300e6, rel=0.01)
    with pytest.raises(MeasureError):
        model.amplifier(freq, -11.5 / (1 + 1j * freq / 300e6))


DECISION_FIGURES = {"step": 1.07e-3, "slicer_range": 0.24e-3, "slicer_pole": 91e6}


def bank(code, omega, unit=1.4e-12, switch=430.0, fixed=1.6e-12):
    """A bank's admittance: the fixed part, and code units each behind its switch."""
    return 1j * omega * fixed + code * 1j * omega * unit / (1 + 1j * omega * switch * unit)


def parts_at(code, omega, cp, **changes):
    admittance = bank(code, omega, **changes)
    return {"ca": admittance.imag / omega, "bank": admittance, "omega": omega, "cp": cp, "follower_gain": 0.85,
            "follower_rout": 120.0, "amp_gain": 11.5, "amp_pole": 300e6}


def test_ca_and_cp_are_linear_in_the_code():
    low = parts_at(0, 2 * np.pi * 47e6, 0.30e-12)
    high = parts_at(7, 2 * np.pi * 7.2e6, 0.37e-12)
    unit_figures = {"gm1": 48e-6, "gm_unit": 47e-6, "ro": 4.5e6, "cout": 6e-15}
    params = model.parameters(low, high, unit_figures, DECISION_FIGURES)
    assert params.ca_fixed == pytest.approx(1.6e-12)
    assert params.ca_step == pytest.approx(1.4e-12)
    assert params.cp_step == pytest.approx(0.01e-12)
    assert params.cp == pytest.approx(0.30e-12 - 13 * 6e-15)
    assert params.gm1 == 48e-6 and params.gm_unit == 47e-6
    assert params.switch_r == pytest.approx(430.0)
    assert params.slicer_range == 0.24e-3 and params.slicer_pole == 91e6
    # the model's own step at op,on, referred back through its own DC gain, is the measured one
    assert model.trim_step_opon(params) / model.dc_gain(params) == pytest.approx(1.07e-3)


# TRIM STEP
def test_trim_current_arithmetic():
    # 1 mV at the input through a gain of 0.8 is 0.8 mV at op,on, 2 x 8.7 kohm x 46 nA
    assert model.trim_current(1e-3, 0.8) == pytest.approx(0.8e-3 / (2 * 8.7e3))
    params = model.Parameters(**dict(PARAMS, trim_current=model.trim_current(1e-3, 0.8)))
    assert model.trim_step_opon(params) == pytest.approx(0.8e-3)


def test_dc_gain_of_the_parameters():
    params = model.Parameters(**PARAMS)
    load = 12 * 45e-6 + 13 / 4e6
    assert model.dc_gain(params) == pytest.approx(0.85 * 50e-6 / load * 11.0)


@pytest.mark.parametrize("step, gain", [(0.0, 0.8), (-1e-3, 0.8), (float("nan"), 0.8), (1e-3, 0.0),
                                        (1e-3, float("inf"))])
def test_dead_or_reversed_step_fails(step, gain):
    with pytest.raises(MeasureError):
        model.trim_current(step, gain)


def test_no_trim_current_gives_no_step():
    with pytest.raises(MeasureError):
        model.trim_step_opon(model.Parameters(**dict(PARAMS, trim_current=0.0)))


def test_parameters_refuse_a_missing_step():
    low = parts_at(0, 2 * np.pi * 47e6, 0.30e-12)
    high = parts_at(7, 2 * np.pi * 7.2e6, 0.37e-12)
    unit_figures = {"gm1": 48e-6, "gm_unit": 47e-6, "ro": 4.5e6, "cout": 6e-15}
    with pytest.raises(KeyError):
        model.parameters(low, high, unit_figures, {"slicer_range": 2e-4, "slicer_pole": 9e7})
    with pytest.raises(MeasureError):
        model.parameters(low, high, unit_figures, dict(DECISION_FIGURES, step=-1.07e-3))


# BANK SWITCHES
def test_switched_unit_is_recovered_at_any_frequency():
    for high_hz in (1e6, 7.2e6, 100e6):
        unit, switch = model.switched_unit(parts_at(0, 2 * np.pi * 47e6, 0.3e-12),
                                           parts_at(7, 2 * np.pi * high_hz, 0.37e-12), 7)
        assert unit == pytest.approx(1.4e-12) and switch == pytest.approx(430.0)


@pytest.mark.parametrize("changes", [{"switch": -430.0}, {"unit": 0.0}])
def test_bank_that_is_no_switched_capacitor_fails(changes):
    with pytest.raises(MeasureError):
        model.switched_unit(parts_at(0, 2 * np.pi * 47e6, 0.3e-12),
                            parts_at(7, 2 * np.pi * 7.2e6, 0.37e-12, **changes), 7)


# SLICER FITS
VDD = 1.2


def test_tanh_range_is_recovered():
    opon = np.linspace(-2e-3, 2e-3, 81) - 0.3e-3
    dout = VDD / 2 * (1 + np.tanh((opon + 0.3e-3) / 0.25e-3))
    assert model.slicer_range(opon, dout, VDD) == pytest.approx(0.25e-3, rel=0.02)
    assert VDD / (2 * model.slicer_gain(opon, dout)) == pytest.approx(0.25e-3, rel=0.05)


@pytest.mark.parametrize("window", [(-2e-3, -0.2e-3), (0.1e-3, 2e-3)])
def test_sweep_that_misses_the_transition_fails(window):
    opon = np.linspace(*window, 41)
    dout = VDD / 2 * (1 + np.tanh(opon / 0.25e-3))
    with pytest.raises(MeasureError):
        model.slicer_range(opon, dout, VDD)


def test_falling_transfer_fails():
    opon = np.linspace(-2e-3, 2e-3, 81)
    with pytest.raises(MeasureError):
        model.slicer_range(opon, VDD / 2 * (1 - np.tanh(opon / 0.25e-3)), VDD)


def flips(tau, level=40e-3, edge=0.2e-9):
    """op,on flipping at 0.5 and 3.5 ns, and dout as one pole behind a saturated tanh."""
    time = np.linspace(0, 7e-9, 3501)
    rising = np.clip((time - 0.5e-9) / edge, 0, 1) - np.clip((time - 3.5e-9) / edge, 0, 1)
    opon = level * (2 * rising - 1)
    into_rise, into_fall = 0.5e-9 + edge / 2, 3.5e-9 + edge / 2
    dout = np.where(time < into_rise, 0.0, VDD * (1 - np.exp(-(time - into_rise) / tau)))
    top = VDD * (1 - np.exp(-(into_fall - into_rise) / tau))
    dout = np.where(time < into_fall, dout, top * np.exp(-(time - into_fall) / tau))
    return time, opon, dout


def test_one_pole_delay_gives_its_pole():
    # 300 MHz settles within 0.3% between the flips, so both delays are tau ln 2
    tau = 1 / (2 * np.pi * 300e6)
    rise, fall = model.flip_delays(*flips(tau), VDD, range_v=0.25e-3)
    assert rise == pytest.approx(tau * np.log(2), rel=0.01)
    assert fall == pytest.approx(tau * np.log(2), rel=0.01)
    assert model.slicer_pole(rise) == pytest.approx(300e6, rel=0.01)


def test_flip_without_an_output_edge_fails():
    time, opon, _ = flips(1e-9)
    with pytest.raises(MeasureError):
        model.flip_delays(time, opon, np.zeros_like(time), VDD)


def test_flip_from_a_small_level_fails():
    with pytest.raises(MeasureError):
        model.flip_delays(*flips(1e-9, level=2e-3), VDD, range_v=0.25e-3)


@pytest.mark.parametrize("delay", [0.0, -1e-9, float("nan")])
def test_nonsense_delay_fails(delay):
    with pytest.raises(MeasureError):
        model.slicer_pole(delay)


def test_decision_run_without_its_raw_files_fails(tmp_path):
    setup = FakeSetup(tmp_path, {"run.log": "done\n"})
    setup.vdd = VDD
    with pytest.raises(RawError):
        model.decision(setup)


# THE VERILOG-A MODEL AGAINST ITS EQUATIONS


def expected(freq, code, p):
    """op - on over inp - inn from the nodal equations of one side."""
    s = 2j * np.pi * freq
    shunt = 13 * p["cout"] + p["cp"] + code * p["cp_step"]
    load = 12 * p["gm_unit"] + 13 / p["ro"]
    result = []
    for each in s:
        ca = p["ca_fixed"] + code * p["ca_step"] / (1 + each * p["switch_r"] * p["ca_step"])
        # ap and eqp of one side for an input of 2 V (1 V a side)
        matrix = np.array([[1 / p["follower_rout"] + each * ca, -each * ca],
                           [-p["gm1"] - each * ca, load + each * (shunt + ca)]])
        source = np.array([p["follower_gain"] / p["follower_rout"], 0.0])
        _, eq = np.linalg.solve(matrix, source)
        result.append(2 * p["amp_gain"] * eq / (1 + each / (2 * np.pi * p["amp_pole"])) / 2)
    return np.array(result)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        raise RuntimeError("openvaf and ngspice are needed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "haber_lume.va"), "-o", str(folder / "haber_lume.osdi")],
                   check=True, capture_output=True)
    return folder


def pins(code=0, cal=0, trim=0):
    """Sources for the code, cal and trim pins at 1.2 V; trim is the signed code."""
    magnitude = min(abs(trim), 127)
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(3)}
    levels.update(cal=cal, trim_sign=int(trim < 0))
    levels.update({f"trim{bit}": (magnitude >> bit) & 1 for bit in range(7)})
    return "\n".join(f"V{name} {name} 0 {1.2 * level}" for name, level in levels.items())


def simulate(folder, name, sources, control, params=PARAMS, offset=0.0):
    cards = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    deck = f"""model equations
Vdd vdd 0 1.2
{sources}
Nchain inp inn code0 code1 code2 cal trim_sign trim0 trim1 trim2 trim3 trim4 trim5 trim6 dout vdd 0 chain
.model chain haber_lume {cards} offset={offset:.6g}
Cload dout 0 20f
.control
{control}
.endc
.end
"""
    (folder / ".spiceinit").write_text(f"osdi {folder / 'haber_lume.osdi'}\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return result.stdout


def run_model(folder, code, vin, cal=0, trim=0, offset=0.0):
    sources = f"""Vp inp 0 dc {0.9 + vin / 2} ac 0.5
Vn inn 0 dc {0.9 - vin / 2} ac 0.5 180
{pins(code, cal, trim)}"""
    control = """op
let dout_level = v(dout)
echo "dout_level = $&dout_level"
ac dec 10 1e4 1e9
let out = v(nchain#op) - v(nchain#on)
write model.raw out"""
    log = simulate(folder, "model", sources, control, offset=offset)
    level = model.read_figures(log, ("dout_level",))["dout_level"]
    plot = read_raw(folder / "model.raw")[0]
    return level, np.real(plot.scale), plot["out"]


def trip_point(folder, trim, params=PARAMS, offset=0.0):
    """The model's input trip point and op,on at zero input, in volts, at a signed trim code."""
    sources = f"""Vdiff diff 0 0
Bp inp 0 v = 0.9 + v(diff)/2
Bn inn 0 v = 0.9 - v(diff)/2
{pins(trim=trim)}"""
    control = """op
let out_zero = v(nchain#op) - v(nchain#on)
echo "out_zero = $&out_zero"
dc Vdiff -0.2 0.2 0.0001
write trip.raw v(diff) v(dout)"""
    log = simulate(folder, "trip", sources, control, params, offset)
    plot = read_raw(folder / "trip.raw")[0]
    trip = model.crossing(np.real(plot["v(diff)"]), np.real(plot["v(dout)"]), 0.6)
    return trip, model.read_figures(log, ("out_zero",))["out_zero"]
@pytest.mark.parametrize("code", [0, 5])
def test_model_follows_its_equations(compiled, code):
    _, freq, response = run_model(compiled, code, 0.0)
    assert np.allclose(response, expected(freq, code, PARAMS), rtol=1e-3)


def test_slicer_polarity(compiled):
    high, _, _ = run_model(compiled, 0, 0.05)
    low, _, _ = run_model(compiled, 0, -0.05)
    assert high > 1.1 and low < 0.1


def test_trim_step_is_the_measured_one(compiled):
    params = model.Parameters(**PARAMS)
    step = 1.07e-3
    params.trim_current = model.trim_current(step, model.dc_gain(params))
    values = {key: getattr(params, key) for key in PARAMS}
    plus, out_plus = trip_point(compiled, 16, values)
    minus, out_minus = trip_point(compiled, -16, values)
    assert (plus - minus) / 32 == pytest.approx(step, rel=2e-3)
    # a positive code lowers op,on by the model's own step
    assert (out_minus - out_plus) / 32 == pytest.approx(model.trim_step_opon(params), rel=1e-3)


def test_trim_end_codes(compiled):
    params = model.Parameters(**PARAMS)
    _, top = trip_point(compiled, 127)
    _, bottom = trip_point(compiled, -127)
    assert top == pytest.approx(-127 * model.trim_step_opon(params), rel=1e-3)
    assert bottom == pytest.approx(127 * model.trim_step_opon(params), rel=1e-3)


def test_offset_is_the_trip_point(compiled):
    trip, _ = trip_point(compiled, 0, offset=7e-3)
    assert trip == pytest.approx(7e-3, abs=0.1e-3)


def test_cal_shorts_the_input_and_leaves_the_offset(compiled):
    # cal high: the input no longer counts, so the offset's sign decides
    assert run_model(compiled, 0, 0.05, cal=1, offset=2e-3)[0] < 0.1
    assert run_model(compiled, 0, -0.05, cal=1, offset=-2e-3)[0] > 1.1
    # cal high, no offset, a trim code alone moves dout: a positive code lowers op,on
    assert run_model(compiled, 0, 0.05, cal=1, trim=5)[0] < 0.1
    assert run_model(compiled, 0, -0.05, cal=1, trim=-5)[0] > 1.1
