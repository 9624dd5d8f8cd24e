#!/usr/bin/env python3
# Toltap sequencer flow

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TOOLS = ("make", "yosys", "openroad")
CORES = 2
FLOW_TIMEOUT_S = 3600
REPORT_TIMEOUT_S = 600
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# Extract each corner with the kit's calibre rules, maximum RC at the slow corner and minimum at
# the fast one, as sign-off does.
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
RC_CORNERS = {"slow": "max", "fast": "min", "typical": "nom"}

# Every net but the clock switches 0.1 times a cycle. That is the registers' mean in a conversion,
# about 5 transitions a cycle among 48, mostly in the phase counter and the four pulse registers,
# while the arithmetic on c1 and c2 stays still until the last cycle.
ACTIVITY = 0.1

POST_CTS_TCL = """\
# Toltap post-CTS repair
set ::clock_tree_built 1
source $::env(TOLTAP_SDC)

# Estimate again, because the SDC's loads are timed wrongly until then.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

REPORT_TCL = f"""\
# Toltap corner report
read_db $::env(TOLTAP_ODB)
read_liberty $::env(TOLTAP_LIB)
set sta_recovery_removal_checks_enabled 1

# Extract and read the result back, because the timer sees only what read_spef gives it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TOLTAP_RC_RULES)
write_spef $::env(TOLTAP_SPEF)
read_spef $::env(TOLTAP_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TOLTAP_SDC)

# Read the parasitics again, because the SDC's loads are timed wrongly until then.
read_spef $::env(TOLTAP_SPEF)

puts "== constraints"
check_setup -verbose

puts "== paths"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4

puts "== power"
set_power_activity -global -activity {ACTIVITY} -duty 0.5
report_power -digits 6
"""


class FlowError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def section(text, name):
    """Lines of a corner report between '== name' and the next marker."""
    lines = text.splitlines()
    marker = f"== {name}"
    if marker not in lines:
        raise FlowError(f"report has no '{marker}' section")
    body = []
    for line in lines[lines.index(marker) + 1:]:
        if line.startswith("== "):
            break
        body.append(line)
    return body


def constraint_problems(text):
    """What check_setup found, one entry a line."""
    return [line.strip() for line in section(text, "constraints") if line.strip()]


def worst_slack_ns(text, check):
    """Worst slack of 'setup' or 'hold' from a corner report."""
    side = {"setup": "max", "hold": "min"}[check]
    for line in section(text, check):
        if line.startswith("worst slack"):
            match = re.fullmatch(rf"worst slack {side} ({NUMBER})\s*", line)
            if not match:
                raise FlowError(f"unreadable {check} slack: {line.strip()}")
            return float(match.group(1))
    raise FlowError(f"no worst slack in the {check} section")


def worst_of(slacks):
    """Corner with the least slack, and that slack, from {corner: slack}."""
    if not slacks:
        raise FlowError("no corner to compare")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def route_violations(text):
    """Violations in a detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowError(f"unreadable line in the route DRC report: {line.strip()}")
    return count


def total_power_uw(text):
    """Total power in microwatts from the power section's Total row."""
    lines = section(text, "power")
    columns = ["Group", "Internal", "Switching", "Leakage", "Total"]
    heads = [index for index, line in enumerate(lines) if line.split() == columns]
    if not heads:
        raise FlowError("no power table in the power section")
    unit = lines[heads[0] + 1] if heads[0] + 1 < len(lines) else ""
    if not unit.rstrip().endswith("(Watts)"):
        raise FlowError(f"power table not in watts: {unit.strip()}")
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if fields[:1] == ["Total"]:
            if len(fields) < 5 or not re.fullmatch(NUMBER, fields[4]):
                raise FlowError(f"unreadable power total: {line.strip()}")
            return float(fields[4]) * 1e6
    raise FlowError("no Total row in the power table")


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            missing.append(f"${name}")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))


def run(command, cwd, env, log_path, timeout):
    with open(log_path, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log_path}")


def make_command(work, *targets):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"TOLTAP_ROOT={ROOT}", f"TOLTAP_WORK={work}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(work, env, names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)), cwd=work, env=env,
                            capture_output=True, text=True, timeout=REPORT_TIMEOUT_S)
    if result.returncode != 0:
        raise FlowError(f"make could not read the configuration: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the configuration sets no {name}")
    return found


def main():
    check_tools()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Keep TMPDIR short, because Yosys's abc can hang under a long one when TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp")

    # clear the last run, because the flow does not rebuild on a changed configuration
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "post_cts.tcl").write_text(POST_CTS_TCL)
    (work / "report.tcl").write_text(REPORT_TCL)

    # run the flow
    log(f"flow: running in {work}")
    start = time.monotonic()
    run(make_command(work), work, env, work / "flow.log", FLOW_TIMEOUT_S)
    log(f"flow: done in {time.monotonic() - start:.0f} s")

    # read the flow's own paths
    names = ("RESULTS_DIR", "REPORTS_DIR", "TOLTAP_SDC", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES")
    variables = flow_variables(work, env, names)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    typical = variables["LIB_FILES"].split()[0]
    if not typical.endswith("tt_025C_1v80.lib"):
        raise FlowError(f"the typical Liberty is {typical}")
    libraries = {"slow": variables["SLOW_LIB_FILES"], "fast": variables["FAST_LIB_FILES"], "typical": typical}

    # count what detailed routing left
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"missing route DRC report {drc}")
    violations = route_violations(drc.read_text())
    log(f"route: {violations} violations")

    # report each corner alone
    database = results / "6_final.odb"
    if not database.is_file():
        raise FlowError(f"missing {database}")
    texts = {}
    for corner, library in libraries.items():
        rules = Path(os.environ["PDK_ROOT"]) / RC_RULES.format(RC_CORNERS[corner])
        if not rules.is_file():
            raise FlowError(f"missing RC rules {rules}")
        log(f"sta: {corner} corner, {Path(library).name}, {rules.name}")
        corner_env = dict(env, TOLTAP_ODB=str(database), TOLTAP_SDC=variables["TOLTAP_SDC"], TOLTAP_LIB=library,
                          TOLTAP_RC_RULES=str(rules), TOLTAP_SPEF=str(work / f"final_{corner}.spef"))
        report = work / f"report_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(work / "report.tcl")],
            work, corner_env, report, REPORT_TIMEOUT_S)
        texts[corner] = report.read_text()

    # refuse a loose constraint set
    for corner, text in texts.items():
        problems = constraint_problems(text)
        if problems:
            raise FlowError(f"check_setup at the {corner} corner: " + "; ".join(problems[:5]))

    # pick the worst corner
    setup = {corner: worst_slack_ns(texts[corner], "setup") for corner in ("slow", "fast")}
    hold = {corner: worst_slack_ns(texts[corner], "hold") for corner in ("slow", "fast")}
    setup_corner, setup_slack = worst_of(setup)
    hold_corner, hold_slack = worst_of(hold)
    power = total_power_uw(texts["typical"])
    log(f"sta: setup {setup}, hold {hold}")
    log(f"sta: worst setup at {setup_corner}, worst hold at {hold_corner}")

    # print the figures
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        log(f"flow: {error}")
        sys.exit(1)
