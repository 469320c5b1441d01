"""Bias current error after the 27 C trim, and the IBIAS of every trim code."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from araqsel import trim

READ_TEMP = 27.0
READ_VDD = 1.8
TESTER_VOLTS = 0.9
CODES = range(trim.LAST_CODE + 1)

LOADS = """* ota input diodes, four nfet_01v8 w=2 l=1 each
XLI1 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI2 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI3 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI4 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ1 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ2 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ3 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ4 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tester input
VMEAS IBIAS TESTER 0
VTESTER TESTER 0 {tester}
"""

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to open|^Undefined parameter|could not find a valid modelname|"
    r"incomplete or empty netlist|doAnalyses:",
    re.M,
)
_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def trim_sources(code, vdd):
    return [f"VTRIM{bit} TRIM{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def deck(title, header, netlist, vdd, temp, codes):
    """A deck that prints ibias_code_N, in uA, for each code at one supply and temperature."""
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"VDDA VDDA 0 {vdd}",
        *trim_sources(codes[0], vdd),
        "XDUT VDDA 0 TRIM0 TRIM1 TRIM2 TRIM3 IB_I IB_Q IBIAS araqsel_bias",
        "",
        LOADS.format(tester=TESTER_VOLTS),
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
    ]
    for code in codes:
        lines += [f"alter VTRIM{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let ibias_code_{code} = i(VMEAS) * 1e6", f"print ibias_code_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(log, names):
    """The named values of an ngspice log. An error line, or a missing or unreadable value, fails."""
    errors = [match.group(0).strip() for match in _ERROR.finditer(log)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    found = {}
    for name, text in _VALUE.findall(log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            found[name.lower()] = math.nan
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no {name}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not a number")
        values[name] = found[name]
    return values


def run_deck(folder, name, text):
    """Write the deck name.sp in folder, run it in ngspice and return its log. An error line fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice did not run: {error}") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {name}.log")
    read_values(log, [])
    return log


def simulate(folder, name, text, codes):
    """Run one deck in folder and return {code: IBIAS in uA}."""
    values = read_values(run_deck(folder, name, text), [f"ibias_code_{code}" for code in codes])
    return {code: values[f"ibias_code_{code}"] for code in codes}


def error_pct(ibias_ua, target_ua=trim.TARGET_UA):
    return (ibias_ua - target_ua) / target_ua * 100


def trimmed_point(folder, header, netlist, vdd, temp):
    read_title = f"araqsel_bias trim reading at {READ_TEMP:g} C and {READ_VDD:g} V"
    reading = simulate(folder, "bias_read", deck(read_title, header, netlist, READ_VDD, READ_TEMP, [trim.READ_CODE]),
                       [trim.READ_CODE])[trim.READ_CODE]
    code = trim.pick_code(reading)
    point_title = f"araqsel_bias trimmed to code {code} at {temp:g} C and {vdd:g} V"
    ibias = simulate(folder, "bias_point", deck(point_title, header, netlist, vdd, temp, [code]), [code])[code]
    return {"ibias_read_ua": reading, "trim_code": code, "ibias_ua": ibias, "error_pct": error_pct(ibias)}


def all_codes(folder, header, netlist):
    title = f"araqsel_bias every trim code at {READ_TEMP:g} C and {READ_VDD:g} V"
    currents = simulate(folder, "bias_codes", deck(title, header, netlist, READ_VDD, READ_TEMP, list(CODES)), list(CODES))
    return {f"ibias_code_{code}_ua": current for code, current in currents.items()}


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    return [os.environ[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m araqsel.bias_bench")
    parser.add_argument("--all-codes", action="store_true", help="IBIAS of all 16 codes at 27 C and 1.8 V")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = environment(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
        if arguments.all_codes:
            figures = all_codes(folder, header, netlist)
        else:
            vdd, temp = (float(text) for text in environment(["SIGNOFF_VDD", "SIGNOFF_TEMP"]))
            figures = trimmed_point(folder, header, netlist, vdd, temp)
    except (BenchError, ValueError) as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
