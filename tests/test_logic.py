# ============================================================================
# test_logic.py -- logic figures and the Icarus runner
# ============================================================================

import os
import subprocess
import sys

import pytest

from measure.logic import (FigureError, count, figure, latches, route_violations,
                           synthesis_problems, worst_slack)

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# ---------------------------------------------------------------- figures
def test_count_of_known_log():
    assert count(read("logic_bench.log"), "logic.failures") == 2


def test_other_lines_are_no_figure():
    with pytest.raises(FigureError):
        count(read("logic_bench.log"), "logic.checks_run")


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        count(read("logic_garbled.log"), "logic.failures")


def test_missing_figure_fails():
    with pytest.raises(FigureError):
        count(read("logic_bench.log"), "logic.unknowns")


def test_repeated_figure_fails():
    with pytest.raises(FigureError):
        count("logic.failures = 0\nlogic.failures = 0\n", "logic.failures")


def test_negative_count_fails():
    with pytest.raises(FigureError):
        count("logic.failures = -1\n", "logic.failures")


def test_signed_real_figure():
    text = "flow.slack_slow_ns = -0.125\nflow.slack_fast_ns = 3.5e-1\n"
    assert figure(text, "flow.slack_slow_ns") == -0.125
    assert figure(text, "flow.slack_fast_ns") == 0.35


# ---------------------------------------------------------------- runner
def runner(model, tmp_path):
    return subprocess.run([sys.executable, "logic/run_logic.py", "--model", model,
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)


def test_missing_model_fails(tmp_path):
    result = runner(str(tmp_path / "absent.sv"), tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_compile_failure_fails(tmp_path):
    result = runner(os.path.join(CASES, "broken_model.sv"), tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# ---------------------------------------------------------------- flow logs
def test_route_violations_takes_last_count():
    assert route_violations(read("flow_route.log")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(FigureError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_worst_slack_takes_hold_when_lower():
    assert worst_slack(read("flow_sta.log")) == pytest.approx(-0.0412)


def test_worst_slack_takes_setup_when_lower():
    assert worst_slack("corner.setup_ns = 0.25\ncorner.hold_ns = 0.75\n") == pytest.approx(0.25)


def test_worst_slack_without_hold_fails():
    with pytest.raises(FigureError):
        worst_slack("corner.setup_ns = 19.3704\n")


def test_worst_slack_garbled_fails():
    with pytest.raises(FigureError):
        worst_slack("corner.setup_ns = 19.3704\ncorner.hold_ns = INF\n")


# ---------------------------------------------------------------- netlist checks
NETLIST = """module rail_ctrl (clk);
 sg13g2_dfrbpq_1 \\ready$_DFFE_PN0P_  (.CLK(clk));
 sg13g2_dlhq_1 held (.GATE(clk));
 sg13g2_dlygate4sd3_1 hold1 (.A(clk));
 sg13g2_dllrq_1 \\other  (.GATE_N(clk));
endmodule
"""


def test_latches_counted_beside_flops_and_delay_cells():
    assert latches(NETLIST) == 2


def test_no_latch_in_flop_netlist():
    assert latches(NETLIST.replace("sg13g2_dlhq_1", "sg13g2_dfrbpq_1")
                   .replace("sg13g2_dllrq_1", "sg13g2_buf_1")) == 0


def test_synthesis_problems_read():
    assert synthesis_problems("Checking module rail_ctrl...\nFound and reported 3 problems.\n") == 3


def test_synthesis_check_missing_fails():
    with pytest.raises(FigureError):
        synthesis_problems("Checking module rail_ctrl...\n")
