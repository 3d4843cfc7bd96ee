import pathlib

import pytest

from controller_tb import BenchFailed, read_run

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_run():
    assert read_run(case("settle_tb_clean.txt")) == {"checks": 60, "failures": 0, "unknown_after_reset": 0}


# The failing run is the Verilator log with tests/faults/lw_settle_short_run.patch applied.
def test_run_with_the_short_run_fault_gives_its_failures():
    assert read_run(case("settle_tb_short_run.txt")) == {"checks": 96, "failures": 51, "unknown_after_reset": 0}


def test_empty_log_fails():
    with pytest.raises(BenchFailed):
        read_run("")


def test_log_cut_before_its_figures_fails():
    lines = case("settle_tb_short_run.txt").splitlines(keepends=True)
    with pytest.raises(BenchFailed):
        read_run("".join(lines[:20]))


def test_garbled_log_fails():
    with pytest.raises(BenchFailed):
        read_run(case("settle_tb_clean.txt").replace("unknown_after_reset = 0", "unknown_after_reset = 0x"))
    with pytest.raises(BenchFailed):
        read_run(case("settle_tb_short_run.txt").replace("FAIL at 1.290", "FAIL@ 1.290"))
