import pytest

from haber_lume import datasheet
from haber_lume.datasheet import (CONFIG, DatasheetError, error_rate, error_rate_text, load_config, main,
                                  noise_lines, read_figures, read_values, worst_corner)

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HEADER = "row,where,value,unit,netlist\n"
EXTRACTED = "* gm_core, extracted by Magic\n.subckt gm_core inp inn outp outn vdd vss\n.ends\n"
BER_LOG = """code = 0
zero_mhz = 4.8810
errors = 0
bits_right = 127
latency_bits = 1
eye_height_mv = 35.599
eye_width_ui = 0.844
dout_width_ui = 0.824
op_first_bit_mv = -37.0839
transient_cpu_s = 246.2
power_mw = 1.9733
noise_mv = 1.7577
chain_gain = 0.7698
input_noise_mv = 2.2833
load_noise_mv = 0.2639
q_factor = 10.126
"""


def write_eyes(run, heights):
    for corner, height in heights.items():
        folder = run / "spec" / "ber" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 0\nerrors = 0\nbits_right = 127\neye_height_mv = {height}\n")


def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    assert main([str(tmp_path / "absent"), "--label", "no run", "--out", str(out)]) != 0
    assert "absent" in capsys.readouterr().err
    assert not out.exists()


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "eq_bandwidth,tt code=0,9.567,x,schematic\n"
                    'offset_sigma,"tt, sigma of 30 samples",12.96,mV,schematic\n')
    values = read_values(path, CORNERS)
    assert [entry.value for entry, _ in values["eq_bandwidth"]] == [9.567]
    assert values["offset_sigma"][0][0].corner == "tt"


@pytest.mark.parametrize("line", [
    "eq_bandwidth,tt code=0,nine,x,schematic",
    "eq_bandwidth,tt code=0,9.567",
    "eq_bandwidth,tt code=0,9.567,x,schematic,extra",
    "eq_bandwidth,hot code=0,9.567,x,schematic",
    "eq_bandwidth,tt code=0,nan,x,schematic",
])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "eq_bandwidth,tt code=7,10.76,x,schematic\n" + line + "\n")
    with pytest.raises(DatasheetError):
        read_values(path, CORNERS)


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("eq_bandwidth,tt code=7,10.76,x,schematic\n")
    with pytest.raises(DatasheetError):
        read_values(path, CORNERS)


@pytest.mark.parametrize("corners", [CORNERS, list(reversed(CORNERS))])
def test_worst_corner_is_the_smallest_eye_in_either_order(tmp_path, corners):
    write_eyes(tmp_path, {"tt": 63.9, "ss_hot": 62.6, "ss_cold": 68.4, "ff_cold": 46.8})
    worst, heights = worst_corner(tmp_path, corners)
    assert worst == "ff_cold"
    assert heights["ss_hot"] == pytest.approx(62.6)


@pytest.mark.parametrize("corners", [["tt", "ff_cold"], ["ff_cold", "tt"]])
def test_worst_corner_first_or_last(tmp_path, corners):
    write_eyes(tmp_path, {"tt": 40.0, "ff_cold": 41.0})
    assert worst_corner(tmp_path, corners)[0] == "tt"


def test_worst_corner_needs_every_eye(tmp_path):
    write_eyes(tmp_path, {"tt": 63.9})
    with pytest.raises(DatasheetError):
        worst_corner(tmp_path, ["tt", "ff_cold"])


def test_unparsed_log_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("zero_mhz = 4.8805\nbw_ratio = 9.567\neq_ac: no figure, right-half-plane zero\n")
    with pytest.raises(DatasheetError):
        read_figures(log)
    log.write_text("zero_mhz = 4.8805\nbw_ratio = n/a\n")
    with pytest.raises(DatasheetError):
        read_figures(log)


# NOISE MARGIN
def write_ber_runs(run, logs, cells=EXTRACTED):
    for corner, log in logs.items():
        folder = run / "spec" / "ber" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
        (folder / "cells.spice").write_text(cells)


def table_rows(lines):
    rows = "\n".join(lines).split("   * - ")[1:]
    return [[cell.strip() for cell in row.split("\n     - ")] for row in rows]


def test_known_q_gives_known_error_rate():
    assert error_rate(7) == pytest.approx(1.28e-12, rel=1e-3)
    assert error_rate_text(7) == "1.28e-12"
    assert error_rate(3.5) == pytest.approx(2.326e-4, rel=1e-3)
    assert error_rate_text(14) != error_rate_text(7)
    assert error_rate(14) < 1e-40


@pytest.mark.parametrize("q", [37.5, 40, 1e3])
def test_underflowing_error_rate_reads_as_a_bound(q):
    assert error_rate_text(q) == "below 1e-300"


def test_noise_rows_follow_the_configured_corners(tmp_path):
    config = tmp_path / "corners.toml"
    order = ["ff_hot", "tt", "ss_cold", "ff_cold", "ss_hot"]
    config.write_text("".join(f'[[corner]]\nname = "{corner}"\n\n' for corner in order)
                      + '[[spec]]\nname = "q_factor"\nfigure = "ber.q_factor"\nmin = 7\n')
    corners, _ = load_config(config)
    assert corners == order

    halves = {"tt": 1.0, "ss_hot": 1.2, "ss_cold": 0.9, "ff_cold": 1.5, "ff_hot": 2.0}
    logs = {corner: BER_LOG.replace("eye_height_mv = 35.599", f"eye_height_mv = {35.599 / half:.3f}")
            .replace("q_factor = 10.126", f"q_factor = {10.126 / half:.3f}") for corner, half in halves.items()}
    write_ber_runs(tmp_path / "run", logs)
    lines = noise_lines(tmp_path / "run", "fake run", corners)
    rows = table_rows(lines)
    assert rows[0][0] == "Corner"
    assert [row[0] for row in rows[1:]] == order
    assert rows[1][1:] == ["17.8", "1.758", "2.283", "5.063", error_rate_text(10.126 / 2)]
    assert rows[2][4:] == ["10.13", "2.12e-24"]
    assert "fake run" in lines[2] and "Every corner simulates the extracted core." in lines[2]


def test_signoff_configuration_has_ff_hot(tmp_path):
    corners, _ = load_config(CONFIG)
    assert "ff_hot" in corners and len(corners) >= 5
    write_ber_runs(tmp_path, {corner: BER_LOG for corner in corners})
    assert [row[0] for row in table_rows(noise_lines(tmp_path, "fake run", corners))[1:]] == corners


def test_schematic_corner_is_named(tmp_path):
    write_ber_runs(tmp_path, {"tt": BER_LOG, "ss_hot": BER_LOG})
    write_ber_runs(tmp_path, {"ff_hot": BER_LOG}, cells="* gm_core from its schematic\n")
    caption = noise_lines(tmp_path, "fake run", ["tt", "ss_hot", "ff_hot"])[2]
    assert "extracted core is simulated at tt and ss_hot only; schematic at ff_hot." in caption


def test_missing_corner_fails(tmp_path):
    write_ber_runs(tmp_path, {corner: BER_LOG for corner in CORNERS})
    with pytest.raises(DatasheetError, match="ff_hot"):
        noise_lines(tmp_path, "fake run", CORNERS + ["ff_hot"])
    (tmp_path / "spec" / "ber" / "tt" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log"):
        noise_lines(tmp_path, "fake run", CORNERS)


@pytest.mark.parametrize("log", [
    BER_LOG + "q_factor = 10.126\n",
    BER_LOG + "noise_mv = 1.7577\n",
    BER_LOG.replace("eye_height_mv = 35.599\n", "") + "eye_height_mv = 35.599\neye_height_mv = 35.6\n",
    BER_LOG.replace("q_factor = 10.126\n", ""),
    BER_LOG.replace("noise_mv = 1.7577\n", ""),
    BER_LOG.replace("input_noise_mv = 2.2833\n", ""),
    BER_LOG.replace("noise_mv = 1.7577", "noise_mv = nan"),
    BER_LOG.replace("q_factor = 10.126", "q_factor = 10.126 (tt)"),
    BER_LOG.replace("noise_mv = 1.7577", "noise_mv = 0"),
    BER_LOG.replace("input_noise_mv = 2.2833", "input_noise_mv = -2.2833"),
    BER_LOG.replace("q_factor = 10.126", "q_factor = 1e999"),
    BER_LOG.replace("eye_height_mv = 35.599", "eye_height_mv = -35.599"),
])
def test_doubled_or_garbled_noise_line_fails(tmp_path, log):
    write_ber_runs(tmp_path, {"tt": BER_LOG, "ff_hot": log})
    with pytest.raises(DatasheetError):
        noise_lines(tmp_path, "fake run", ["tt", "ff_hot"])


@pytest.mark.parametrize("q, fails", [("10.126", False), ("10.2", False), ("10.3", True), ("9.9", True),
                                      ("20.25", True)])
def test_q_factor_must_match_eye_and_noise(tmp_path, q, fails):
    write_ber_runs(tmp_path, {"tt": BER_LOG.replace("q_factor = 10.126", f"q_factor = {q}")})
    if fails:
        with pytest.raises(DatasheetError, match="q_factor"):
            noise_lines(tmp_path, "fake run", ["tt"])
    else:
        noise_lines(tmp_path, "fake run", ["tt"])


def test_broken_noise_writes_nothing(tmp_path, monkeypatch, capsys):
    run, out = tmp_path / "run", tmp_path / "doc"
    run.mkdir()
    write_ber_runs(run, {"tt": BER_LOG.replace("q_factor = 10.126", "q_factor = 5")})
    monkeypatch.setattr(datasheet, "load_config", lambda path: (["tt"], []))
    monkeypatch.setattr(datasheet, "table_lines", lambda *args: [datasheet.GENERATED])
    assert main([str(run), "--label", "fake run", "--out", str(out)]) != 0
    assert "q_factor" in capsys.readouterr().err
    assert not out.exists()
