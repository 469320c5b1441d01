"""Icarus benches of the phase generator: the self-checking sequence and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCE = "rtl/araqsel_phase_gen.sv"

# bench name, testbench file, top module, the figure it must print
BENCHES = (
    ("sequence", "rtl/araqsel_phase_gen_tb.sv", "araqsel_phase_gen_tb", "failures"),
    ("reset", "rtl/araqsel_phase_gen_reset_tb.sv", "araqsel_phase_gen_reset_tb", "unknown_outputs"),
)

_FIGURE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """The named integer figures of a testbench's output, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return found


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from None
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text


def simulate(folder, name, testbench, top, figure, root):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image,
         str(root / testbench), str(root / SOURCE)], folder, f"{name}_compile.log")
    text = run(["vvp", "-n", image], folder, f"{name}.log")
    figures = read_figures(text, ["checks", figure])
    if figures["checks"] == 0:
        raise BenchError(f"the {name} bench checked nothing")
    return figures[figure]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m araqsel.logic_bench", description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    figures = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, testbench, top, figure in BENCHES:
            figures[figure] = simulate(folder, name, testbench, top, figure, root)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    # Counts above zero still exit 0: the rows judge them, and signoff takes a
    # bench that exits non-zero as one that gave no figure.
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
