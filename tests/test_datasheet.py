import pytest

from haber_lume.datasheet import DatasheetError, main, read_figures, read_values, worst_corner

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HEADER = "row,where,value,unit,netlist\n"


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
