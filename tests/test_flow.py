# flow: parser of the OpenROAD run
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")

# Load flow/run.py as a module
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return os.path.join(CASES, name)


def corner(name):
    with open(case(name)) as handle:
        return run.read_corner(handle.read(), name)


def test_known_answer():
    route = run.read_metrics(case("flow_route.json"))
    markers = run.count_markers(case("flow_route_drc.rpt"))
    assert markers == 2
    assert run.route_violations(route, markers) == 3
    final = run.read_metrics(case("flow_final.json"))
    assert run.metric(final, "finish__design__core__area") == pytest.approx(6240.99)
    assert run.metric(final, "finish__design__instance__count__stdcell") == 377
    slow = corner("flow_sta_slow.log")
    assert slow == {"setup_slack_ns": 63.4866, "hold_slack_ns": 0.3598, "endpoints": 110}


def test_empty_drc_report_has_no_markers(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert run.count_markers(str(report)) == 0


def test_worst_of_two_corners_in_either_order():
    slow, fast = corner("flow_sta_slow.log"), corner("flow_sta_fast.log")
    for timed in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert run.worst(timed, "setup_slack_ns") == (63.4866, "slow")
        assert run.worst(timed, "hold_slack_ns") == (-0.0123, "fast")


def test_negative_slack_stays_negative():
    fast = corner("flow_sta_fast.log")
    assert fast["hold_slack_ns"] == -0.0123
    assert run.worst({"fast": fast}, "hold_slack_ns")[0] < 0


def test_missing_files_fail(tmp_path):
    with pytest.raises(run.FlowError, match="missing metrics"):
        run.read_metrics(str(tmp_path / "6_report.json"))
    with pytest.raises(run.FlowError, match="missing DRC"):
        run.count_markers(str(tmp_path / "5_route_drc.rpt"))


def test_garbled_files_fail():
    with pytest.raises(run.FlowError, match="unreadable"):
        run.read_metrics(case("flow_final_garbled.json"))
    with pytest.raises(run.FlowError, match="unparsed"):
        corner("flow_sta_garbled.log")
    with pytest.raises(run.FlowError, match="nothing was timed"):
        corner("flow_sta_untimed.log")
    with pytest.raises(run.FlowError, match="no hold_slack_ns"):
        run.read_corner("figure setup_slack_ns 1.0\nfigure endpoints 3\n")


def test_missing_or_wrong_metric_fails():
    final = run.read_metrics(case("flow_final.json"))
    with pytest.raises(run.FlowError, match="has no"):
        run.metric(final, "finish__timing__hold__tns")
    with pytest.raises(run.FlowError, match="not a finite number"):
        run.metric({"finish__design__core__area": "6240.99"}, "finish__design__core__area")


def test_drc_count_must_agree():
    route = run.read_metrics(case("flow_route.json"))
    with pytest.raises(run.FlowError, match="markers"):
        run.route_violations(route, 0)


def test_derate_in_force():
    with open(case("flow_constraints.sdc")) as handle:
        run.check_derate(handle.read())
    with open(case("flow_constraints_no_derate.sdc")) as handle:
        text = handle.read()
    with pytest.raises(run.FlowError, match="no early derate"):
        run.check_derate(text)
    with pytest.raises(run.FlowError, match="not 1.05"):
        run.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n")


def test_no_flow_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, os.path.join("flow", "run.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
