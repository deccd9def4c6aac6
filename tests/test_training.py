import numpy as np
import pytest

from haber_lume import training, training_map
from haber_lume.measure import MeasureError


def pin_log(**levels):
    names = ["code0", "code1", "code2", "trim_sign", *[f"trim{bit}" for bit in range(7)],
             *[f"eye{bit}" for bit in range(8)], "done", "fail", "clamped", "busy"]
    return "\n".join(f"pin {name} {levels.get(name, 0.0)}" for name in names) + "\n"


def test_pins_decode_code_trim_and_eye():
    log = pin_log(code0=1.2, code2=1.2, trim_sign=1.2, trim0=1.2, trim5=1.2, eye3=1.2, eye6=1.2, done=1.2)
    pins = training.read_pins(log, 0.6)
    assert pins["code"] == 5
    assert pins["trim"] == -33
    assert pins["eye_lsb"] == 72
    assert pins["done"] and not pins["fail"]


def test_a_missing_pin_is_an_error():
    log = pin_log().replace("pin fail 0.0\n", "")
    with pytest.raises(MeasureError, match="fail"):
        training.read_pins(log, 0.6)


def test_a_pin_printed_twice_is_an_error():
    with pytest.raises(MeasureError, match="twice"):
        training.read_pins(pin_log() + "pin done 1.2\n", 0.6)


def test_transition_offset_of_a_square_wave():
    bit = 10e-9
    time = np.linspace(0, 40 * bit, 40001)
    bits = np.array([0, 1] * 20)
    # edges of 1 ns centred 1.5 ns after each clock edge at 5 ns + k bit
    level = np.interp(time, *zip(*[(5e-9 + k * bit + 1.5e-9 + side * 0.5e-9, bits[k - (side < 0)])
                                   for k in range(1, 39) for side in (-1, 1)]))
    offset = training.transition_offset(time, 2 * level - 1, 5e-9, bit)
    assert offset == pytest.approx(1.5e-9, abs=2e-12)


def test_a_silent_transmitter_is_an_error():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="never switches"):
        training.transition_offset(time, np.ones_like(time), 5e-9, 10e-9)


def test_first_rise_after_the_request():
    time = np.linspace(0, 10, 11)
    wave = np.array([1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1], dtype=float)
    assert training.first_rise(time, wave, 0.5, after=2) == 6
    assert training.first_rise(time, np.zeros(11), 0.5, after=2) is None


def test_shortfall_against_the_widest_code():
    eyes = {0: 70.0, 1: 72.5, 2: 60.0}
    assert training.shortfall(eyes, 0) == pytest.approx(2.5)
    assert training.shortfall(eyes, 1) == 0
    with pytest.raises(MeasureError):
        training.shortfall(eyes, 5)


def figures(**changes):
    base = {"code_in": 0, "code": 1, "trim_code": 20, "ctrl_eye_lsb": 60, "fail": 0, "clamped": 0,
            "preamble_bits": 9000, "widest_code": 1, "eye_shortfall_lsb": 0.0, "errors_after": 0,
            "map_open_codes": 2, **{f"map_errors_code{code}": (0 if code < 2 else 3) for code in range(8)},
            **{f"eye_lsb_code{code}": 10.0 for code in range(8)}}
    base.update(changes)
    return base


def test_a_good_run_passes_the_map():
    assert training_map.judge(figures()) == []


def test_a_closed_channel_must_raise_fail():
    closed = {f"map_errors_code{code}": 4 for code in range(8)}
    assert training_map.judge(figures(map_open_codes=0, fail=1, **closed)) == []
    assert training_map.judge(figures(map_open_codes=0, fail=0, **closed)) == ["no code receives, but fail stayed low"]


def test_a_closed_code_chosen_is_a_miss():
    assert "not one of the open codes" in training_map.judge(figures(code=4))[0]


def test_a_short_eye_and_errors_are_misses():
    problems = training_map.judge(figures(eye_shortfall_lsb=2.5, errors_after=3))
    assert len(problems) == 2


def test_a_map_count_that_disagrees_is_an_error():
    with pytest.raises(MeasureError):
        training_map.judge(figures(map_open_codes=5))


def test_a_missing_run_fails_the_record(tmp_path, capsys):
    run = tmp_path / "spec" / "training" / "tt_fchan_5000000.0"
    run.mkdir(parents=True)
    run.joinpath("command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures().items()))
    assert training_map.main([str(tmp_path), "--corners", "tt", "--poles-mhz", "5"]) == 0
    assert training_map.main([str(tmp_path), "--corners", "tt,ff_cold", "--poles-mhz", "5"]) == 1
    assert "no run for ff_cold 5 MHz" in capsys.readouterr().err
