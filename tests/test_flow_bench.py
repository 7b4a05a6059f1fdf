from pathlib import Path

import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def test_derate_as_written_by_the_flow():
    assert abs(flow_bench.derate_pct(CASES / "flow_written.sdc") - 5.0) < 1e-9


def test_derate_missing_on_nets():
    assert flow_bench.derate_pct(CASES / "flow_cells_only.sdc") == 0.0


def test_slack_tables_by_corner():
    slacks = flow_bench.corner_slacks((CASES / "flow_timing.log").read_text())
    assert slacks == {"slow": {"max": -0.14, "min": 0.16}, "fast": {"max": 0.50, "min": 0.06}}


def test_figures_from_the_timing_log():
    text = (CASES / "flow_timing.log").read_text()
    assert flow_bench.figure(text, "setup_slack_ns") == -0.139
    assert flow_bench.figure(text, "antenna_violations") == 0


def test_slack_tables_with_a_bounded_reset():
    slacks = flow_bench.corner_slacks((CASES / "flow_timing_bounded.log").read_text())
    assert slacks == {"slow": {"max": -0.067, "min": 0.252}, "fast": {"max": 0.599, "min": 0.077}}
