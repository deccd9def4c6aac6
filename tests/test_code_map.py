import pytest

from haber_lume import code_map
from haber_lume.model import Parameters

PARAMS = Parameters(follower_gain=0.85, follower_rout=120.0, gm1=50e-6, gm_unit=50e-6, ro=4.5e6, cout=6e-15,
                    ca_fixed=1.59e-12, ca_step=1.4e-12, cp=0.2e-12, cp_step=0.0, amp_gain=11.5, amp_pole=300e6,
                    trim_current=48e-9, slicer_range=0.24e-3, slicer_pole=91e6)


def table_with(cells):
    table = {(pole, code): (-10.0, 5) for pole in code_map.POLES_MHZ for code in range(8)}
    table.update(cells)
    return table


def test_pole_tags():
    assert code_map.tag(0.5) == "0p5"
    assert code_map.tag(5.0) == "5"
    assert code_map.tag(1.4) == "1p4"


def test_open_codes_need_no_error_at_dout():
    table = table_with({(5.0, 0): (60.0, 0), (5.0, 1): (40.0, 0), (5.0, 2): (2.0, 1)})
    assert code_map.open_codes(table, 5.0) == [0, 1]
    assert code_map.open_codes(table, 0.5) == []


def test_nearest_code_follows_the_model_zero():
    assert code_map.nearest(PARAMS, 5.0e6) == 0
    assert code_map.nearest(PARAMS, 0.7e6) == 7
    assert code_map.nearest(PARAMS, 1.8e6) == 2
    # a unit gm 20% high moves the 5 MHz zero past 6 MHz, so 6 MHz still takes code 0
    assert code_map.nearest(Parameters(**{**PARAMS.__dict__, "gm1": 60e-6}), 6.0e6) == 0


def test_table_marks_errors(tmp_path):
    table = table_with({(5.0, 0): (63.8, 0)})
    code_map.write_table(tmp_path / "map.txt", table, PARAMS, "tt")
    lines = (tmp_path / "map.txt").read_text().splitlines()
    row = next(line for line in lines if line.split()[0] == "5")
    assert row.split()[1] == "63.8"
    assert row.split()[2:4] == ["-10.0", "(5)"]
    assert len(lines) == 3 + len(code_map.POLES_MHZ)


def test_missing_cell_fails(tmp_path):
    table = table_with({})
    del table[5.0, 3]
    with pytest.raises(KeyError):
        code_map.write_table(tmp_path / "map.txt", table, PARAMS, "tt")
