from pathlib import Path

import pytest

from kinrx.logic import bench_run, totals
from kinrx.wave import MeasurementError

CASES = Path(__file__).parent / "cases"
PASS = (CASES / "logic_pass.log").read_text()
FAIL = (CASES / "logic_fail.log").read_text()


def test_clean_run():
    run = bench_run("rtl", PASS)
    assert (run.checks, run.failures, run.samples, run.unknowns) == (1159, 0, 5360, 0)


def test_failures_and_unknowns_are_read_apart():
    run = bench_run("gates", FAIL)
    assert (run.failures, run.unknowns) == (2, 1)


def test_totals_add_the_runs_in_either_order():
    runs = [bench_run("rtl", PASS), bench_run("gates", FAIL), bench_run("final", FAIL)]
    assert totals(runs) == (4, 2)
    assert totals(runs[::-1]) == (4, 2)


@pytest.mark.parametrize("broken", [
    "",
    PASS.replace("kinrx_ctrl_tb:", "kinrx_ctrl_tb"),
    PASS.replace("checks 1159", "checks 0"),
    PASS.replace("samples 5360", "samples 0"),
    PASS + PASS,
    FAIL.replace("failures 2", "failures 1"),
    FAIL.replace("UNKNOWN t=10100", "t=10100"),
    FAIL.replace("FAIL t=100000", "t=100000"),
    PASS.replace("unknown_outputs 0", "unknown_outputs x"),
])
def test_garbled_logs_fail(broken):
    with pytest.raises(MeasurementError):
        bench_run("rtl", broken)


def test_no_run_fails():
    with pytest.raises(MeasurementError):
        totals([])


def test_main_prints_both_figures_summed(tmp_path, capsys):
    from kinrx.post.logic import main

    (tmp_path / "rtl.log").write_text(PASS)
    (tmp_path / "gates.log").write_text(FAIL)
    main([tmp_path / "rtl.log", tmp_path / "gates.log"])
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 2" in printed and "unknown_outputs = 1" in printed
    with pytest.raises(MeasurementError):
        main([tmp_path / "rtl.log", tmp_path / "absent.log"])
    with pytest.raises(MeasurementError):
        main([])
