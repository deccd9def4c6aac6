import os

import pytest

from haber_lume.run_cost import CostError, bench_costs


def job(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("header.spice", start), ("command.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_spans_add_up_per_bench(tmp_path):
    job(tmp_path / "spec" / "ber" / "tt", 1000, 1600)
    job(tmp_path / "spec" / "ber" / "ff_hot", 1000, 1120)
    job(tmp_path / "spec" / "slicer" / "tt", 1100, 1130)
    job(tmp_path / "faults" / "dead" / "run" / "spec" / "startup" / "tt", 2000, 2060)
    costs = {bench.name: bench for bench in bench_costs(tmp_path)}
    assert costs["ber"].jobs == 2
    assert costs["ber"].thread_s == pytest.approx(720)
    assert costs["ber"].longest_s == pytest.approx(600)
    assert costs["slicer"].thread_s == pytest.approx(30)
    assert costs["fault dead"].thread_s == pytest.approx(60)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(CostError):
        bench_costs(tmp_path)


def test_empty_job_folder_fails(tmp_path):
    (tmp_path / "spec" / "ber" / "tt").mkdir(parents=True)
    with pytest.raises(CostError):
        bench_costs(tmp_path)
