#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
CONFIG = os.path.join(FLOW, "config.mk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
MAKEFILE = os.path.join(FLOW_HOME, "Makefile")
THREADS = 2
FLOW_SECONDS = 600
REPORT_SECONDS = 120
SIMULATION_SECONDS = 120
POWER_BENCH = os.path.join(FLOW, "tb_power.sv")
MODES = {12: "logic_power_uw", 13: "logic_power_13bit_uw", 14: "logic_power_14bit_uw"}


class FlowError(Exception):
    pass


def work_folder():
    if len(sys.argv) > 2:
        raise FlowError("usage: run_flow.py [WORK_FOLDER]")
    if len(sys.argv) == 2:
        folder = os.path.abspath(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    else:
        raise FlowError("give a work folder or set SIGNOFF_DIR")

    # the flow writes only outside the project, or under its build folder
    inside = os.path.commonpath([folder, ROOT]) == ROOT
    if inside and os.path.commonpath([folder, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        raise FlowError(f"{folder} lies in the project outside build/")
    return folder


def run(command, log, cwd, environment, seconds):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} timed out after {seconds} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    with open(log) as stream:
        return stream.read()


def make_command(work, *targets):
    return ["make", "-f", MAKEFILE, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", *targets]


def flow_variables(work, environment, names):
    log = os.path.join(work, "variables.log")
    text = run(make_command(work, "-s", *[f"print-{name}" for name in names]),
               log, work, environment, 120)
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not say {', '.join(missing)}")
    return found


def route_violations(logs, reports):
    metrics_file = os.path.join(logs, "5_2_route.json")
    drc_file = os.path.join(reports, "5_route_drc.rpt")
    try:
        with open(metrics_file) as stream:
            count = json.load(stream)["detailedroute__route__drc_errors"]
        with open(drc_file) as stream:
            listed = len(re.findall(r"^\s*violation type:", stream.read(), re.MULTILINE))
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no detailed-route violation count: {error}")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_file} gives {count!r} violations")
    if listed != count:
        raise FlowError(f"{metrics_file} gives {count} violations and {drc_file} lists {listed}")
    return count


def report(work, environment, results, kind, corner, libraries, names, log_name=None, extra=None):
    environment = dict(environment, REPORT_RESULTS=results, REPORT_CORNER=corner,
                       REPORT_LIBS=libraries, REPORT_KIND=kind,
                       REPORT_SDC=os.path.join(FLOW, "constraint.sdc"), **(extra or {}))
    log = os.path.join(work, log_name or f"report_{corner}.log")
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                os.path.join(FLOW, "report.tcl")], log, work, environment, REPORT_SECONDS)
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", text, re.MULTILINE))
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{log} has no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def simulate_activity(work, environment, results):
    """Simulate the routed netlist over the power workload in each mode; return the VCD of each."""
    cell_models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    sources = [POWER_BENCH, os.path.join(results, "6_final.v"),
               os.path.join(cell_models, "sg13g2_udp.v"), os.path.join(cell_models, "sg13g2_stdcell.v")]
    for path in sources:
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")
    image = os.path.join(work, "power.vvp")
    run(["iverilog", "-g2012", "-s", "TB", "-o", image, *sources], os.path.join(work, "power_compile.log"),
        work, environment, SIMULATION_SECONDS)

    vcds = {}
    for bits in MODES:
        vcd = os.path.join(work, f"power_{bits}bit.vcd")
        if os.path.exists(vcd):
            os.remove(vcd)
        text = run(["vvp", "-n", image, f"+bits={bits}", f"+vcd={vcd}"],
                   os.path.join(work, f"power_{bits}bit.log"), work, environment, SIMULATION_SECONDS)
        conversions = re.findall(r"^conversions = (\d+)$", text, re.MULTILINE)
        wrong = re.findall(r"^wrong_codes = (\d+)$", text, re.MULTILINE)
        if conversions != ["128"] or wrong != ["0"] or not os.path.isfile(vcd):
            raise FlowError(f"the {bits}-bit power workload did not convert 128 codes right, see {work}")
        vcds[bits] = vcd
    return vcds


def main():
    for tool in ["make", "openroad", "iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    work = work_folder()
    os.makedirs(work, exist_ok=True)
    environment = dict(os.environ, FLOW_HOME=FLOW_HOME, TMPDIR="/tmp")
    variables = flow_variables(work, environment, ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "OBJECTS_DIR",
                                                   "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"])

    # a whole run every time, since the flow does not track its settings
    for name in ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "OBJECTS_DIR"]:
        shutil.rmtree(variables[name], ignore_errors=True)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make_command(work, "finish"), os.path.join(work, "flow.log"), work, environment, FLOW_SECONDS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    results = variables["RESULTS_DIR"]
    for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name}")

    figures = {"route_violations": route_violations(variables["LOG_DIR"], variables["REPORTS_DIR"])}
    for corner in ["slow", "fast"]:
        figures.update(report(work, environment, results, "timing", corner,
                              variables[f"{corner.upper()}_LIB_FILES"],
                              [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]))
    # power, cells and area at the typical corner
    figures.update(report(work, environment, results, "power", "typ", variables["TYP_LIB_FILES"],
                          ["logic_cells", "logic_flip_flops", "logic_clock_gates", "logic_clock_buffers",
                           "logic_area_um2", "logic_power_default_activity_uw"]))

    # power from the routed netlist's activity over a sine in each mode
    for bits, vcd in simulate_activity(work, environment, results).items():
        figures.update(report(work, environment, results, "activity", "typ", variables["TYP_LIB_FILES"],
                              [MODES[bits]], f"report_power_{bits}bit.log",
                              {"REPORT_VCD": vcd, "REPORT_FIGURE": MODES[bits]}))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU time, {total_cpu:.0f} s with reports "
          f"and power runs, in {work}")
    for name in ["route_violations", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                 "hold_slack_fast_ns", "logic_cells", "logic_flip_flops", "logic_clock_gates",
                 "logic_clock_buffers", "logic_area_um2", "logic_power_default_activity_uw",
                 *MODES.values()]:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
