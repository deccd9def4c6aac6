import pytest

from haber_lume import ctrl_tb
from haber_lume.ctrl_tb import BenchError, read_figures

LOG = """\
case widest_code            pass  code 1, trim 9 against eye centre 8.3, eye 55 steps
case edge_at_dac_end        MISS  code 1 (listed miss: the edge lies inside the DAC)
missed cases: none
listed_misses = 1
cases = 20
preamble_bits = 14428
failures = 0
tb/ctrl_tb.sv:284: $finish called at 1479430000 (1ps)
"""


def test_figures_of_a_whole_log():
    assert read_figures(LOG) == {"cases": 20, "listed_misses": 1, "preamble_bits": 14428, "failures": 0}


def test_a_log_without_failures_is_an_error_not_a_pass():
    with pytest.raises(BenchError, match="failures"):
        read_figures(LOG.replace("failures = 0\n", ""))


def test_a_missing_simulator_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl_tb.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    with pytest.raises(BenchError, match="iverilog is not installed"):
        ctrl_tb.run(tmp_path)


def test_a_bench_that_stops_early_is_an_error(tmp_path):
    stopped = tmp_path / "stopped.sv"
    stopped.write_text('`timescale 1ns / 1ps\nmodule stopped; initial begin $display("failures = 0"); $stop; end\n'
                       "endmodule\n")
    with pytest.raises(BenchError):
        ctrl_tb.run(tmp_path / "work", sources=[str(stopped)])


def test_notices_on_the_kit_models_pass_and_others_stop_the_bench():
    stderr = (
        "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v:44: sorry: ifnone with an "
        "edge-sensitive path is not supported.\n"
        "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v:3101: warning: implicit definition "
        "of wire 'n1'.\n"
        "tb/ctrl_tb.sv:12: warning: implicit definition of wire 'clok'.\n"
    )
    assert ctrl_tb.compiler_errors(stderr) == ["tb/ctrl_tb.sv:12: warning: implicit definition of wire 'clok'."]
