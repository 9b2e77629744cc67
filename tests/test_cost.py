# ----------------------------------------------------------------------------
# test_cost.py    Minutes of each bench from signoff's run folders
# ----------------------------------------------------------------------------

import os

import pytest

from capwake import cost
from capwake.cost import CostError


def make_run(folder, seconds, end_us=None):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    if end_us is not None:
        (folder / "wake.dat").write_text(f"time out\n0 0\n{end_us * 1e-6} 1.65\n")


def test_known_answer(tmp_path):
    make_run(tmp_path / "spec" / "wake" / "tt_vsense_-1", 600, end_us=115.4)
    make_run(tmp_path / "spec" / "wake" / "tt_vsense_1", 300, end_us=115.4)
    make_run(tmp_path / "spec" / "stability" / "tt", 30)
    make_run(tmp_path / "faults" / "small_cc" / "run" / "spec" / "stability" / "tt", 60)
    table = cost.benches(tmp_path)
    assert table["wake"] == [2, pytest.approx(230.8), pytest.approx(15.0)]
    assert table["stability"] == [1, 0.0, pytest.approx(0.5)]
    assert table["faults small_cc stability"] == [1, 0.0, pytest.approx(1.0)]


def test_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "spec" / "wake" / "tt", 10)
    (tmp_path / "spec" / "wake" / "tt" / "run.log").unlink()
    with pytest.raises(CostError):
        cost.benches(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(CostError):
        cost.benches(tmp_path)
    assert cost.main([str(tmp_path)]) == 1
