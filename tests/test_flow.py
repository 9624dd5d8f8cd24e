# Flow script tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    print("the slow report gives 7.9644 ns of setup slack and 0.7330 ns of hold slack")
    text = case("flow_report_slow.txt")
    assert flow_run.worst_slack_ns(text, "setup") == pytest.approx(7.9644, abs=1e-6)
    assert flow_run.worst_slack_ns(text, "hold") == pytest.approx(0.7330, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    print("a violated corner reads -1.25 ns of setup and -0.031 ns of hold slack")
    text = case("flow_report_violated.txt")
    assert flow_run.worst_slack_ns(text, "setup") == pytest.approx(-1.25, abs=1e-6)
    assert flow_run.worst_slack_ns(text, "hold") == pytest.approx(-0.031, abs=1e-6)


def test_worse_corner_in_both_orders():
    print("setup is worse at slow and hold at fast, whichever corner is listed first")
    reports = {"slow": case("flow_report_slow.txt"), "fast": case("flow_report_fast.txt")}
    for order in (("slow", "fast"), ("fast", "slow")):
        setup = {corner: flow_run.worst_slack_ns(reports[corner], "setup") for corner in order}
        hold = {corner: flow_run.worst_slack_ns(reports[corner], "hold") for corner in order}
        assert flow_run.worst_of(setup) == ("slow", pytest.approx(7.9644, abs=1e-6))
        assert flow_run.worst_of(hold) == ("fast", pytest.approx(0.2199, abs=1e-6))


def test_violated_corner_is_the_worst():
    print("a negative slack beats a positive one in both orders")
    violated = flow_run.worst_slack_ns(case("flow_report_violated.txt"), "hold")
    fast = flow_run.worst_slack_ns(case("flow_report_fast.txt"), "hold")
    assert flow_run.worst_of({"slow": violated, "fast": fast})[0] == "slow"
    assert flow_run.worst_of({"fast": fast, "slow": violated})[0] == "slow"


def test_no_corner_fails():
    print("an empty set of corners must fail")
    with pytest.raises(FlowError):
        flow_run.worst_of({})


def test_power_known_answer():
    print("the typical report's Total row holds 3.643187e-05 W, 36.43187 uW")
    assert flow_run.total_power_uw(case("flow_report_typical.txt")) == pytest.approx(36.43187, abs=1e-4)


def test_route_violations_known_answer():
    print("the router's report lists 7 violations, and an empty one none")
    assert flow_run.route_violations(case("flow_route_drc.txt")) == 7
    assert flow_run.route_violations("") == 0


def test_clean_constraints():
    print("check_setup found nothing at the slow corner")
    assert flow_run.constraint_problems(case("flow_report_slow.txt")) == []


def test_loose_constraints_are_reported():
    print("outputs without delays show up as problems")
    problems = flow_run.constraint_problems(case("flow_report_loose.txt"))
    assert problems[0] == "Warning: There are 38 output ports missing set_output_delay."
    assert len(problems) == 4


def test_missing_slack_section_fails():
    print("a report without its hold section must fail")
    with pytest.raises(FlowError):
        flow_run.worst_slack_ns(case("flow_report_no_hold.txt"), "hold")


def test_missing_power_section_fails():
    print("a report without its power section must fail")
    with pytest.raises(FlowError):
        flow_run.total_power_uw(case("flow_report_no_hold.txt"))


def test_missing_constraints_section_fails():
    print("a report without its constraints section must fail")
    with pytest.raises(FlowError):
        flow_run.constraint_problems("== setup\nworst slack max 1.0\n")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_garbled_slack_fails(check):
    print(f"an unreadable {check} slack (INF, 0.34.74) must fail")
    with pytest.raises(FlowError):
        flow_run.worst_slack_ns(case("flow_report_garbled.txt"), check)


def test_garbled_power_fails():
    print("an unreadable power total must fail")
    with pytest.raises(FlowError):
        flow_run.total_power_uw(case("flow_report_garbled.txt"))


def test_power_in_other_units_fails():
    print("a power table not in watts must fail")
    text = case("flow_report_typical.txt").replace("Power (Watts)", "Power (mW)")
    with pytest.raises(FlowError):
        flow_run.total_power_uw(text)


def test_garbled_route_report_fails():
    print("a route report line outside a violation must fail")
    with pytest.raises(FlowError):
        flow_run.route_violations(case("flow_route_drc_garbled.txt"))


def fake_tools(folder, make_script):
    folder.mkdir()
    for tool, script in (("make", make_script), ("yosys", "exit 0"), ("openroad", "exit 0")):
        path = folder / tool
        path.write_text(f"#!/bin/sh\n{script}\n")
        path.chmod(0o755)


def run_script(tmp_path, tools):
    env = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_DIR=str(tmp_path / "work"),
               FLOW_HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_tool_fails(tmp_path):
    print("without openroad on the path the script exits non-zero and prints no figure")
    tools = tmp_path / "tools"
    fake_tools(tools, "exit 0")
    (tools / "openroad").unlink()
    if any((Path(folder) / "openroad").exists() for folder in ("/usr/bin", "/bin")):
        pytest.fail("openroad lies in /usr/bin or /bin, so this test can't hide it")
    result = run_script(tmp_path, tools)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "openroad" in result.stderr


def test_failed_flow_fails(tmp_path):
    print("a flow that stops exits non-zero and prints no figure")
    fake_tools(tmp_path / "tools", "exit 2")
    result = run_script(tmp_path, tmp_path / "tools")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make failed" in result.stderr


def test_missing_report_fails(tmp_path):
    print("a flow that leaves no route report exits non-zero and prints no figure")
    empty = tmp_path / "empty"
    empty.mkdir()
    lines = [f"{name}: {empty}/{name}" for name in
             ("RESULTS_DIR", "REPORTS_DIR", "TOLTAP_SDC", "SLOW_LIB_FILES", "FAST_LIB_FILES")]
    lines.append(f"LIB_FILES: {empty}/sky130_fd_sc_hd__tt_025C_1v80.lib")
    variables = tmp_path / "variables.txt"
    variables.write_text("\n".join(lines) + "\n")
    printer = f'case "$*" in *print-*) cat {variables};; esac'
    fake_tools(tmp_path / "tools", printer)
    result = run_script(tmp_path, tmp_path / "tools")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_route_drc.rpt" in result.stderr
