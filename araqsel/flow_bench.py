"""Routing violations and slack of the phase generator after the stock OpenROAD flow."""

import argparse
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "araqsel_phase_gen"
PLATFORM = "sky130hd"
THREADS = 2
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# sta gives an endpoint with no path an infinite slack
UNCONSTRAINED = 1e29

STA_SCRIPT = """set sta_recovery_removal_checks_enabled 1
read_liberty {{{lib}}}
read_verilog {{{netlist}}}
link_design {design}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}

check_setup -verbose
report_checks -path_delay min_max -fields {{slew cap fanout}} -digits 3
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
"""

_STA_PROBLEM = re.compile(r"^(Error|Warning)\b.*$", re.M)
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+?) net violations\.?\s*$", re.M)
_VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def whole_number(text, what):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{what} is not a count: {text!r}")
    return int(text)


def route_violations(route_log):
    """Violations left by the last detailed-route pass, plus nets that the last antenna check flags."""
    counts = _VIOLATIONS.findall(route_log)
    if not counts:
        raise BenchError("the route log gives no count of violations")
    antennas = _ANTENNA.findall(route_log)
    if not antennas:
        raise BenchError("the route log gives no antenna check")
    return whole_number(counts[-1], "the violation count") + whole_number(antennas[-1], "the antenna count")


def read_slack(log):
    """Worst setup and hold slack in ns from one sta session. A problem that check_setup or sta reports fails."""
    problem = _STA_PROBLEM.search(log)
    if problem:
        raise BenchError(f"sta reported: {problem.group(0)}")
    slack = {}
    for name, text in _VALUE.findall(log):
        if name in slack:
            raise BenchError(f"sta printed {name} twice")
        try:
            slack[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
    for name in ("setup_slack", "hold_slack"):
        if name not in slack:
            raise BenchError(f"sta printed no {name}")
        if not math.isfinite(slack[name]) or abs(slack[name]) >= UNCONSTRAINED:
            raise BenchError(f"{name} is {slack[name]}, so no path was timed")
    return slack["setup_slack"], slack["hold_slack"]


def figures(violations, slack):
    """The bench's figures, with slack given as {corner: (setup, hold)}."""
    values = {"route_violations": violations}
    for corner in CORNER_LIBS:
        if corner not in slack:
            raise BenchError(f"no slack at the {corner} corner")
        values[f"setup_slack_{corner}_ns"], values[f"hold_slack_{corner}_ns"] = slack[corner]
    return values


def environment():
    values = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} must be set")
        values[name] = Path(os.environ[name])
    if not (values["FLOW_HOME"] / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({values['FLOW_HOME']}) holds no flow Makefile")
    for tool in ("make", "openroad", "yosys", "sta"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the PATH")
    if importlib.util.find_spec("yaml") is None:
        raise BenchError("the flow's variable defaults need PyYAML in this Python")
    return values["FLOW_HOME"], values["PDK_ROOT"]


def run(command, log, cwd):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]} did not run: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def existing(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def read_file(path):
    return existing(path).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m araqsel.flow_bench")
    parser.add_argument("--work", type=Path, help="folder for the flow (default: $SIGNOFF_DIR or build/flow)")
    arguments = parser.parse_args(argv)
    work = (arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()

    try:
        flow_home, pdk_root = environment()

        # stock flow
        # Old results are removed first, so that a failed run can't leave an
        # earlier 6_final behind for the timing to read.
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        # The flow reads its defaults through PYTHON_EXE and, should that
        # fail, runs on without them, so it gets this Python, whose PyYAML
        # was checked above.
        run(["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
             f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
             f"PYTHON_EXE={sys.executable}"],
            work / "flow.log", work)

        stage = f"{PLATFORM}/{DESIGN}/base"
        results, logs = (work / kind / stage for kind in ("results", "logs"))
        violations = route_violations(read_file(logs / "5_2_route.log"))

        # sign-off timing, one corner per session
        slack = {}
        for corner, lib in CORNER_LIBS.items():
            script = work / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(
                lib=existing(pdk_root / KIT_LIB / lib), netlist=existing(results / "6_final.v"), design=DESIGN,
                sdc=ROOT / "flow" / "constraint.sdc", spef=existing(results / "6_final.spef")))
            log = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                      work / f"sta_{corner}.log", work)
            slack[corner] = read_slack(log)

        values = figures(violations, slack)
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    # a miss is printed like any figure and judged by its row
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
