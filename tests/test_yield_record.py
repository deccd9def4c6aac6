import math

import pytest

from haber_lume.yield_record import (
    RecordError,
    ber_runs,
    calibrated,
    figures,
    received_range,
    share_beyond,
    split_folder,
)

CORNERS = ["tt", "ff_cold"]


def test_share_of_one_sigma_both_sides():
    assert share_beyond(16.5, 16.5, 16.5) == pytest.approx(0.31731, abs=1e-5)
    assert share_beyond(33.0, 33.0, 16.5) == pytest.approx(0.04550, abs=1e-5)


def test_share_of_unequal_margins_in_both_orders():
    expected = 0.5 * math.erfc(1 / math.sqrt(2)) + 0.5 * math.erfc(3 / math.sqrt(2))
    assert share_beyond(10, 30, 10) == pytest.approx(expected, rel=1e-9)
    assert share_beyond(30, 10, 10) == pytest.approx(expected, rel=1e-9)


def test_share_refuses_a_bad_sigma():
    with pytest.raises(ValueError):
        share_beyond(10, 10, 0)


def test_range_stops_at_the_first_failing_step():
    points = {0.0: 0, 0.02: 0, 0.03: 0, 0.04: 5, 0.05: 0, -0.02: 0, -0.03: 3}
    assert received_range(points) == {"high": (0.03, False), "low": (-0.02, False)}
    reordered = dict(reversed(list(points.items())))
    assert received_range(reordered) == {"high": (0.03, False), "low": (-0.02, False)}


def test_range_without_a_failing_step_is_open():
    assert received_range({0.0: 0, 0.035: 0, 0.04: 0}) == {"high": (0.04, True), "low": (0.0, True)}


def test_range_needs_a_clean_zero_point():
    with pytest.raises(RecordError):
        received_range({0.02: 0, -0.02: 0})
    with pytest.raises(RecordError):
        received_range({0.0: 2, 0.02: 0})


def test_folder_names():
    assert split_folder("tt_bitrate_100000000.0_sample_12", CORNERS) == ("tt", {"bitrate": 1e8}, 12)
    assert split_folder("ff_cold_bitrate_100000000.0_input_offset_-0.035", CORNERS) == (
        "ff_cold", {"bitrate": 1e8, "input_offset": -0.035}, None)
    assert split_folder("ff_cold_sample_3", CORNERS) == ("ff_cold", {}, 3)
    assert split_folder("ss_hot_sample_3", CORNERS) is None
    assert split_folder("tt_code_3", CORNERS) is None


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(RecordError):
        ber_runs(tmp_path, CORNERS, lambda corner, params, sample: (corner, sample))
    run = tmp_path / "spec" / "ber" / "tt_bitrate_100000000.0_sample_1"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".option seed=1 method=gear\n")
    (run / "command.log").write_text("code = 0\nerrors = x\nbits_right = 127\neye_height_mv = 60\n")
    with pytest.raises(RecordError):
        ber_runs(tmp_path, CORNERS, lambda corner, params, sample: (corner, sample))
    (run / "command.log").write_text("code = 0\nerrors = 3\nbits_right = 124\neye_height_mv = 20\n")
    table = ber_runs(tmp_path, CORNERS, lambda corner, params, sample: (corner, sample))
    assert table["tt", 1]["errors"] == 3 and table["tt", 1]["seed"] == 1
    assert figures(run / "command.log")["bits_right"] == 124


def write_run(base, name, seed_number, text):
    run = base / name
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f".option seed={seed_number} method=gear\n")
    (run / "command.log").write_text(text)


def calibrated_case(tmp_path, trimmed_first_bit):
    base = tmp_path / "spec" / "ber_cal"
    write_run(base, "tt_sample_1", 1, "code = 0\nerrors = 0\nbits_right = 127\neye_height_mv = 55\ntrim_code = 25\n"
              "residual_mv = -0.4\nsearch_first_bit_mv = -20.5\n"
              f"trimmed_first_bit_mv = {trimmed_first_bit}\nop_first_bit_mv = -41.44\n")
    write_run(base, "tt_sample_2", 2, "code = 0\nerrors = 0\nbits_right = 127\neye_height_mv = 60\ntrim_code = -1\n"
              "residual_mv = 0.6\nsearch_first_bit_mv = -38.4\n"
              "trimmed_first_bit_mv = -37.5\nop_first_bit_mv = -37.5\n")
    offsets = {("tt", 1): {"offset_mv": -28.3, "op_first_bit_mv": -20.5, "seed": 1},
               ("tt", 2): {"offset_mv": 1.2, "op_first_bit_mv": -38.4, "seed": 2}}
    bers = {("tt", 1): {"errors": 32, "eye_height_mv": 20.0}, ("tt", 2): {"errors": 0, "eye_height_mv": 58.0}}
    return offsets, bers


def test_calibrated_counts_samples_before_and_after(tmp_path):
    offsets, bers = calibrated_case(tmp_path, -41.44)
    lines = calibrated(tmp_path, ["tt"], 2, offsets, bers)
    summary = [line for line in lines if line.startswith("tt:")]
    assert summary and "1 of 2 measured samples make errors before calibration, 0 of 2 after" in summary[0]
    assert "residual sigma 0.707 mV" in summary[0]


def test_calibrated_refuses_another_die(tmp_path):
    offsets, bers = calibrated_case(tmp_path, -40.0)
    with pytest.raises(RecordError, match="not one die"):
        calibrated(tmp_path, ["tt"], 2, offsets, bers)


def test_calibrated_refuses_a_missing_sample(tmp_path):
    offsets, bers = calibrated_case(tmp_path, -41.44)
    with pytest.raises(RecordError, match="sample 3 is missing"):
        calibrated(tmp_path, ["tt"], 3, offsets, bers)
