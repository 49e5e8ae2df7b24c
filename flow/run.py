# seq: stock OpenROAD flow
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time

CONFIG = "flow/config.mk"
STA_SCRIPT = "flow/sta.tcl"
SDC = "flow/constraint.sdc"
MAX_CORES = 2
FLOW_MINUTES = 40
STA_MINUTES = 5
DERATE = {"early": 0.95, "late": 1.05}
RUN_FOLDERS = ("logs", "objects", "reports", "results", "sta")


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Parse the flow's reports

def read_metrics(path):
    """The metrics that ORFS wrote for one stage, as a dict."""
    if not os.path.isfile(path):
        raise FlowError(f"missing metrics file {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"unreadable metrics file {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics file {path} holds no table")
    return metrics


def metric(metrics, key, path="metrics"):
    """One finite number from a metrics table."""
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a finite number: {value!r}")
    return value


def count_markers(path):
    """Markers in the detailed router's DRC report; an empty report holds none."""
    if not os.path.isfile(path):
        raise FlowError(f"missing DRC report {path}")
    with open(path, errors="replace") as handle:
        return sum(1 for line in handle if line.lstrip().startswith("violation type"))


def read_corner(text, source="sta"):
    """Figures printed by sta.tcl as 'figure NAME NUMBER'."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"{source}: unparsed line: {line!r}")
        try:
            value = float(parts[2])
        except ValueError:
            raise FlowError(f"{source}: unparsed line: {line!r}")
        # OpenSTA prints an infinite slack as a huge number when nothing is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{source}: {parts[1]} is {parts[2]}: nothing was timed")
        figures[parts[1]] = value
    for name in ("setup_slack_ns", "hold_slack_ns", "endpoints"):
        if name not in figures:
            raise FlowError(f"{source}: no {name} printed")
    if figures["endpoints"] < 1:
        raise FlowError(f"{source}: no timed endpoint")
    return figures


def worst(corners, name):
    """The least value of one figure over all corners, and its corner."""
    if not corners:
        raise FlowError("no corner was timed")
    corner = min(sorted(corners), key=lambda key: corners[key][name])
    return corners[corner][name], corner


def check_derate(text, source="sdc"):
    """Raise unless the constraints as read carry the 5 % derate."""
    for side, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate\s+-{side}\s+([0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if not found:
            raise FlowError(f"{source}: no {side} derate in force")
        for value in found:
            if abs(float(value) - factor) > 1e-6:
                raise FlowError(f"{source}: {side} derate is {value}, not {factor}")


def route_violations(route_metrics, markers, source="5_2_route.json"):
    """DRC markers after detailed route plus antenna violations."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors", source)
    if int(drc) != markers:
        raise FlowError(f"DRC report holds {markers} markers but {source} says {int(drc)}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", source)
    return int(drc) + int(antenna)


# Run the flow and the timer

def settings():
    root = os.getcwd()
    for name in ("rtl/seq.sv", CONFIG, SDC, STA_SCRIPT):
        if not os.path.isfile(os.path.join(root, name)):
            raise FlowError(f"run from the project's root: {name} is missing")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "flow")
    try:
        cores = int(os.environ.get("NUM_CORES") or os.cpu_count() or 1)
    except ValueError:
        raise FlowError(f"NUM_CORES is not a number: {os.environ['NUM_CORES']!r}")
    cores = max(1, min(cores, MAX_CORES))
    tools = {}
    for tool, variable in (("make", None), ("openroad", "OPENROAD_EXE"), ("yosys", "YOSYS_EXE"),
                           ("klayout", None)):
        path = os.environ.get(variable) if variable else None
        path = path or shutil.which(tool)
        if not path or not os.access(path, os.X_OK):
            raise FlowError(f"{tool} is not installed or not on PATH")
        tools[tool] = path
    return root, flow_home, os.path.abspath(work), cores, tools


def make_command(root, flow_home, work, targets):
    return ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(root, CONFIG)}", f"WORK_HOME={work}", *targets]


def flow_environment(cores):
    environment = dict(os.environ)
    # abc hangs on a long TMPDIR when no TERM is set
    environment["TMPDIR"] = "/tmp"
    environment["NUM_CORES"] = str(cores)
    return environment


def flow_variables(root, flow_home, work, environment, names):
    """Variables as ORFS sees them, from its print- targets."""
    command = make_command(root, flow_home, work, [f"print-{name}" for name in names])
    command.insert(1, "-s")
    result = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        raise FlowError(f"ORFS could not read {CONFIG}: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS gives no value for {name}")
    return values


def run_flow(root, flow_home, work, environment):
    """Run ORFS from synthesis to GDS, naming each stage as it starts."""
    os.makedirs(work, exist_ok=True)
    # Start afresh: make would keep stale stages and old reports
    for folder in RUN_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    log_path = os.path.join(work, "flow.log")
    command = make_command(root, flow_home, work, [])
    progress(f"running ORFS into {work} with NUM_CORES={environment['NUM_CORES']} (log {log_path})")
    start = time.monotonic()
    seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
        # Stop a hung flow: a stage may print nothing for minutes
        expired = threading.Event()
        watchdog = threading.Timer(FLOW_MINUTES * 60, lambda: (expired.set(), stop(process)))
        watchdog.start()
        try:
            for line in process.stdout:
                log.write(line)
                stage = re.search(r"flow\.sh (\d_\w+) ", line) or re.search(r"/(\d_\d_\w+)\.log\b", line)
                if stage and stage.group(1) not in seen:
                    seen.add(stage.group(1))
                    progress(f"{time.monotonic() - start:6.0f} s  stage {stage.group(1)}")
            code = process.wait()
        except BaseException:
            stop(process)
            raise
        finally:
            watchdog.cancel()
    if expired.is_set():
        raise FlowError(f"ORFS took more than {FLOW_MINUTES} minutes; see {log_path}")
    if code != 0:
        raise FlowError(f"ORFS stopped with exit code {code}; see {log_path}")
    progress(f"{time.monotonic() - start:6.0f} s  ORFS finished")


def stop(process):
    """End the flow's own process group."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
    except ProcessLookupError:
        pass


def time_corner(root, work, tools, corner, library, results):
    """Worst setup and hold slack at one corner, with only its Liberty loaded."""
    folder = os.path.join(work, "sta", corner)
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SEQ_ODB=os.path.join(results, "6_final.odb"),
                       SEQ_SPEF=os.path.join(results, "6_final.spef"), SEQ_LIB=library,
                       SEQ_SDC=os.path.join(root, SDC), SEQ_OUT=folder)
    for name in ("SEQ_ODB", "SEQ_SPEF", "SEQ_LIB"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"missing {environment[name]}")
    command = [tools["openroad"], "-no_init", "-no_splash", "-threads", "1", "-exit",
               os.path.join(root, STA_SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, errors="replace", timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} took more than {STA_MINUTES} minutes")
    log_path = os.path.join(folder, "sta.log")
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} stopped with exit code {result.returncode}; see {log_path}")
    figures = read_corner(result.stdout, f"{corner} ({log_path})")
    constraints = os.path.join(folder, "constraints.sdc")
    if not os.path.isfile(constraints):
        raise FlowError(f"OpenSTA at {corner} wrote no {constraints}")
    with open(constraints) as handle:
        check_derate(handle.read(), constraints)
    return figures


def main():
    root, flow_home, work, cores, tools = settings()
    environment = flow_environment(cores)
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    values = flow_variables(root, flow_home, work, environment, names)
    corners = values["CORNERS"].split()
    libraries = flow_variables(root, flow_home, work, environment,
                               [f"{corner.upper()}_LIB_FILES" for corner in corners])

    # Run the flow
    run_flow(root, flow_home, work, environment)
    results, reports, logs = values["RESULTS_DIR"], values["REPORTS_DIR"], values["LOG_DIR"]

    # Count route and antenna violations
    route = read_metrics(os.path.join(logs, "5_2_route.json"))
    markers = count_markers(os.path.join(reports, "5_route_drc.rpt"))
    violations = route_violations(route, markers)
    progress(f"router DRC markers {markers}, antenna nets "
             f"{int(metric(route, 'detailedroute__antenna__violating__nets'))}")

    # Read area and cells
    final = read_metrics(os.path.join(logs, "6_report.json"))
    area = metric(final, "finish__design__core__area", "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell", "6_report.json")
    cell_area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    progress(f"core {area:.1f} um2, cells {int(cells)} with {cell_area:.1f} um2")

    # Time each corner alone
    timed = {}
    for corner in corners:
        library_list = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(library_list) != 1:
            raise FlowError(f"{corner} has {len(library_list)} Liberty files; sta.tcl reads one")
        timed[corner] = time_corner(root, work, tools, corner, library_list[0], results)
        progress(f"{corner}: setup {timed[corner]['setup_slack_ns']:.4f} ns, "
                 f"hold {timed[corner]['hold_slack_ns']:.4f} ns, "
                 f"{int(timed[corner]['endpoints'])} endpoints")
    setup, setup_corner = worst(timed, "setup_slack_ns")
    hold, hold_corner = worst(timed, "hold_slack_ns")
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}; ORFS's own both-corner "
             f"figures: setup {metric(final, 'finish__timing__setup__ws'):.4f} ns, "
             f"hold {metric(final, 'finish__timing__hold__ws'):.4f} ns")

    # Print the figures
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {int(cells)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        progress(f"error: {error}")
        sys.exit(1)
    except (OSError, subprocess.SubprocessError) as error:
        progress(f"error: {error}")
        sys.exit(1)
