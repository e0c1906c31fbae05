from pathlib import Path

import pytest

from kinrx.flow import antenna_violations, corner_slacks, drc_violations, electrical_violations, route_violations
from kinrx.wave import MeasurementError

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.log").read_text()


def test_worst_of_setup_and_hold_at_each_corner():
    slacks = corner_slacks(TIMING)
    assert slacks["slow"] == pytest.approx(0.569456)
    assert slacks["fast"] == pytest.approx(-0.25)


def test_worst_slack_does_not_depend_on_line_order():
    lines = TIMING.splitlines()
    assert corner_slacks("\n".join(lines[::-1])) == corner_slacks(TIMING)


def test_corners_are_not_swapped():
    swapped = TIMING.replace("slack slow", "slack other").replace("slack fast", "slack slow").replace("slack other", "slack fast")
    slacks = corner_slacks(swapped)
    assert slacks["slow"] == pytest.approx(-0.25)
    assert slacks["fast"] == pytest.approx(0.569456)


@pytest.mark.parametrize("broken", [
    "",
    TIMING.replace("slack fast min ATT_ON 0.722138\n", ""),
    TIMING.replace("slack slow min CF_ON 1.515677\n", ""),
    TIMING.replace("slack slow max BIAS_EN 9.370469", "slack slow max BIAS_EN INF"),
    TIMING.replace("slack slow max BIAS_EN 9.370469", "slack slow max BIAS_EN nan"),
    TIMING.replace("slack slow max BIAS_EN 9.370469", "slack slow max BIAS_EN"),
    TIMING.replace("slack fast max ATT_ON", "slack typical max ATT_ON"),
])
def test_missing_or_garbled_slack_fails(broken):
    with pytest.raises(MeasurementError):
        corner_slacks(broken)


def test_counts_from_the_timing_log():
    assert antenna_violations(TIMING) == 3
    assert electrical_violations(TIMING) == {"max_slew": 0, "max_capacitance": 2, "max_fanout": 0}
    with pytest.raises(MeasurementError):
        antenna_violations(TIMING.replace("ANT-0002", "ANT-0009"))
    with pytest.raises(MeasurementError):
        antenna_violations(TIMING + TIMING)
    with pytest.raises(MeasurementError):
        electrical_violations(TIMING.replace("electrical max_fanout 0\n", ""))


def test_router_report():
    assert route_violations((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert route_violations("") == 0
    with pytest.raises(MeasurementError):
        route_violations("Error: the report was cut short\n")


def test_klayout_report():
    text = (CASES / "flow_drc.xml").read_text()
    assert drc_violations(text) == 3
    assert drc_violations(text.replace(text[text.index("<item>"):text.rindex("</items>")], "")) == 0
    for broken in ("", text[: len(text) // 2], text.replace("<items>", "").replace("</items>", "")):
        with pytest.raises(MeasurementError):
            drc_violations(broken)


def flow_folder(folder, final="logic_pass.log"):
    reports = folder / "orfs/reports/ihp-sg13g2/kinrx_ctrl/base"
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text((CASES / "flow_route_drc.rpt").read_text())
    (folder / "drc.lyrdb").write_text((CASES / "flow_drc.xml").read_text())
    (folder / "timing.log").write_text(TIMING)
    (folder / "final.log").write_text((CASES / final).read_text())
    return folder


def test_figures_of_a_run_folder(tmp_path, capsys):
    from kinrx.post.flow import main

    main(flow_folder(tmp_path))
    printed = capsys.readouterr().out.splitlines()
    assert "slack_slow_ns = 0.5695" in printed
    assert "slack_fast_ns = -0.25" in printed
    assert "violations = 10" in printed


def test_a_failing_routed_netlist_or_a_missing_report_fails(tmp_path):
    from kinrx.post.flow import main

    with pytest.raises(MeasurementError):
        main(flow_folder(tmp_path / "failing", final="logic_fail.log"))
    folder = flow_folder(tmp_path / "missing")
    (folder / "drc.lyrdb").unlink()
    with pytest.raises(MeasurementError):
        main(folder)
