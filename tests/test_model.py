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


def test_ca_and_cp_are_linear_in_the_code():
    low = {"ca": 1.6e-12, "cp": 0.30e-12, "follower_gain": 0.85, "follower_rout": 120.0, "amp_gain": 11.5,
           "amp_pole": 300e6}
    high = dict(low, ca=11.4e-12, cp=0.37e-12)
    unit_figures = {"gm1": 48e-6, "gm_unit": 47e-6, "ro": 4.5e6, "cout": 6e-15}
    params = model.parameters(low, high, unit_figures)
    assert params.ca_fixed == pytest.approx(1.6e-12)
    assert params.ca_step == pytest.approx(1.4e-12)
    assert params.cp_step == pytest.approx(0.01e-12)
    assert params.cp == pytest.approx(0.30e-12 - 13 * 6e-15)
    assert params.gm1 == 48e-6 and params.gm_unit == 47e-6


# THE VERILOG-A MODEL AGAINST ITS EQUATIONS
PARAMS = dict(follower_gain=0.85, follower_rout=150.0, gm1=50e-6, gm_unit=45e-6, ro=4e6, cout=7e-15,
              ca_fixed=1.6e-12, ca_step=1.4e-12, cp=0.25e-12, cp_step=0.01e-12, amp_gain=11.0, amp_pole=250e6)


def expected(freq, code, p):
    """op - on over inp - inn from the nodal equations of one side."""
    s = 2j * np.pi * freq
    ca = p["ca_fixed"] + code * p["ca_step"]
    shunt = 13 * p["cout"] + p["cp"] + code * p["cp_step"]
    load = 12 * p["gm_unit"] + 13 / p["ro"]
    result = []
    for each in s:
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


def run_model(folder, code, vin):
    bits = [(code >> bit) & 1 for bit in range(3)]
    cards = " ".join(f"{key}={value:.6g}" for key, value in PARAMS.items())
    deck = f"""model equations
Vdd vdd 0 1.2
Vp inp 0 dc {0.9 + vin / 2} ac 0.5
Vn inn 0 dc {0.9 - vin / 2} ac 0.5 180
Vc0 code0 0 {1.2 * bits[0]}
Vc1 code1 0 {1.2 * bits[1]}
Vc2 code2 0 {1.2 * bits[2]}
Nchain inp inn code0 code1 code2 dout vdd 0 chain
.model chain haber_lume {cards}
Cload dout 0 20f
.control
op
let dout_level = v(dout)
echo "dout_level = $&dout_level"
ac dec 10 1e4 1e9
let out = v(nchain#op) - v(nchain#on)
write model.raw out
.endc
.end
"""
    (folder / ".spiceinit").write_text(f"osdi {folder / 'haber_lume.osdi'}\n")
    (folder / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, check=True)
    level = model.read_figures(result.stdout, ("dout_level",))["dout_level"]
    plot = read_raw(folder / "model.raw")[0]
    return level, np.real(plot.scale), plot["out"]


@pytest.mark.parametrize("code", [0, 5])
def test_model_follows_its_equations(compiled, code):
    _, freq, response = run_model(compiled, code, 0.0)
    assert np.allclose(response, expected(freq, code, PARAMS), rtol=1e-3)


def test_slicer_polarity(compiled):
    high, _, _ = run_model(compiled, 0, 0.05)
    low, _, _ = run_model(compiled, 0, -0.05)
    assert high > 1.1 and low < 0.1
