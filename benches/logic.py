"""Control logic around the real-number model and the scripted comparator, as RTL and as its sg13g2_stdcell netlist."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PARAMS = "model/nominal.params"
MODEL_BENCH = "tests/logic/tb_daltrim_model.sv"
SCRIPTED_BENCH = "tests/logic/tb_daltrim_ctrl.sv"
SYNTHESIS = "tests/logic/netlist.tcl"

SYNTHESIS_TIMEOUT_S = 300
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600
JOBS = 2

VERDICT = re.compile(r"(?m)^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"(?m)^unknown_outputs = (\d+)$")


class BenchError(RuntimeError):
    pass


def run_tool(command, log_path, timeout, env):
    """Run a tool with its output in log_path; return its exit code, or raise on a time-out."""
    with open(log_path, "w") as log:
        log.write("$ " + " ".join(str(part) for part in command) + "\n")
        log.flush()
        try:
            result = subprocess.run([str(part) for part in command], stdout=log, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out after {timeout} s; see {log_path}") from None
    return result.returncode


def model_sources():
    sources = sorted(Path("model").glob("*.sv"))
    sources = [path for path in sources if path.name != "tb_model.sv"]
    package = Path("model/analog_pkg.sv")
    if package not in sources:
        raise BenchError("model/analog_pkg.sv is missing")
    sources.remove(package)
    return [package] + sources


def verdict(log_text, name):
    """(failed, unknown_outputs) from a simulation log, which must hold one verdict of each kind."""
    verdicts = VERDICT.findall(log_text)
    unknowns = UNKNOWN.findall(log_text)
    if len(verdicts) != 1 or len(unknowns) != 1:
        raise BenchError(f"{name} printed no verdict")
    passed, failed = (int(value) for value in verdicts[0])
    if passed == 0:
        raise BenchError(f"{name} passed no check")
    return failed, int(unknowns[0])


def main():
    start = time.monotonic()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    cell_models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [cell_models / "sg13g2_udp.v", cell_models / "sg13g2_stdcell.v"]
    for path in cells + [Path(PARAMS), Path(MODEL_BENCH), Path(SCRIPTED_BENCH), Path(SYNTHESIS)]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # abc hangs with a long TMPDIR where TERM is unset or dumb
    env = dict(os.environ, TMPDIR="/tmp")

    # synthesis into the run folder
    netlist_folder = folder / "netlist"
    env_synthesis = dict(env, NETLIST_DIR=str(netlist_folder))
    code = run_tool(["yosys", "-q", "-l", folder / "synthesis.yosys.log", "-c", SYNTHESIS],
                    folder / "synthesis.log", SYNTHESIS_TIMEOUT_S, env_synthesis)
    netlist = netlist_folder / "daltrim_ctrl.v"
    if code != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed; see {folder / 'synthesis.log'}")

    # one build per netlist and testbench
    logic = {"rtl": [Path("rtl/daltrim_ctrl.sv")], "netlist": cells + [netlist]}
    runs = []
    for view, sources in logic.items():
        for bench, top, files, arguments in (
                ("model", "tb_daltrim_model", model_sources() + [Path(MODEL_BENCH)], [f"+params={PARAMS}", "+noise=0"]),
                ("scripted", "tb_daltrim_ctrl", [Path(SCRIPTED_BENCH)], [])):
            name = f"{view}_{bench}"
            image = folder / f"{name}.vvp"
            code = run_tool(["iverilog", "-g2012", "-s", top, "-o", image] + sources + files,
                            folder / f"{name}.compile.log", COMPILE_TIMEOUT_S, env)
            if code != 0 or not image.is_file():
                raise BenchError(f"{name} does not compile; see {folder / (name + '.compile.log')}")
            runs.append((name, ["vvp", "-n", image] + arguments))

    def simulate(run):
        name, command = run
        log_path = folder / f"{name}.log"
        code = run_tool(command, log_path, RUN_TIMEOUT_S, env)
        failed, unknown = verdict(log_path.read_text(errors="replace"), name)
        if code not in (0, 1) or (code == 1) != (failed > 0):
            raise BenchError(f"{name} exited with {code} after {failed} failures; see {log_path}")
        return name, failed, unknown

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(simulate, runs))

    for name, failed, unknown in results:
        print(f"{name}: {failed} failed, {unknown} unknown outputs")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s in tools, wall {time.monotonic() - start:.1f} s")
    print(f"failures = {sum(failed for _, failed, _ in results)}")
    print(f"unknown_outputs = {sum(unknown for _, _, unknown in results)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
