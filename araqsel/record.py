"""Run a design-review command and keep its output, pass or fail, under records/."""

import argparse
import concurrent.futures
import datetime
import os
import re
import shlex
import subprocess
import sys
import tempfile
import time

MODELS = "signoff/araqsel.toml"
CORE = "signoff/araqsel_core.toml"
CORNERS = ["tt", "slow", "fast"]

# every bench at each of its corners, then the whole sign-off run of each configuration
BENCHES = [
    (MODELS, "dqs", CORNERS),
    (MODELS, "macro", ["tt"]),
    (MODELS, "mismatch", ["tt"]),
    (MODELS, "agreement", ["tt"]),
    (MODELS, "bias", CORNERS),
    (MODELS, "startup", CORNERS),
    (MODELS, "stability", CORNERS),
    (MODELS, "logic", ["tt"]),
    (MODELS, "flow", ["tt"]),
    (CORE, "core", CORNERS),
]
CONFIGURATIONS = [MODELS, CORE]
WHOLE = "sign-off"

# the whole CI run, timed by GNU time into a report of its own
CI_RUN = ["bash", ".ci/run"]
CI_LABEL = "CI run (bash .ci/run)"
TIME = "/usr/bin/time"
TIME_FORMAT = "wall %e user %U system %S"
_TIME_LINE = re.compile(r"wall (\d+\.\d+) user (\d+\.\d+) system (\d+\.\d+)")
_TIME_NOTE = re.compile(r"Command (exited with non-zero status \d+|terminated by signal \d+)")


class RecordError(Exception):
    pass


def run_timed(command):
    """Run command; return its exit status, output, the CPU seconds of it and its children, and its wall seconds."""
    with tempfile.TemporaryFile("w+") as log:
        start = time.monotonic()
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            return 127, f"cannot run {command[0]}: {error}\n", 0.0, 0.0

        # wait4 gives this child's own usage, so runs can go side by side
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - start
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        return process.returncode, log.read(), usage.ru_utime + usage.ru_stime, wall


def read_time(text):
    """Wall seconds and CPU seconds (user plus system) from the report of time -f TIME_FORMAT."""
    figures = []
    for line in text.splitlines():
        line = line.strip()
        if not line or _TIME_NOTE.fullmatch(line):
            continue
        match = _TIME_LINE.fullmatch(line)
        if not match:
            raise RecordError(f"unreadable line in the time report: {line!r}")
        figures.append([float(value) for value in match.groups()])
    if len(figures) != 1:
        raise RecordError(f"the time report holds {len(figures)} time lines, not one")
    wall, user, system = figures[0]
    return wall, user + system


def ci_run(name):
    """Run the whole CI script under GNU time; return its command, status, output and seconds (None if unread)."""
    report = os.path.join("build", "records", name, "ci_run.time")
    os.makedirs(os.path.dirname(report), exist_ok=True)
    # a report left by an earlier run must not stand in for one that time failed to write
    if os.path.exists(report):
        os.remove(report)
    command = [TIME, "-o", report, "-f", TIME_FORMAT, *CI_RUN]
    status, output, _, _ = run_timed(command)
    try:
        with open(report) as handle:
            wall, cpu = read_time(handle.read())
    except OSError as error:
        return command, status, output + f"no time report: {error}\n", None, None
    except RecordError as error:
        return command, status, output + f"{error}\n", None, None
    return command, status, output, cpu, wall


def git_revision(directory="records"):
    """The commit, marked dirty when anything but the records themselves differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{directory}"],
                                 capture_output=True, text=True)
    except OSError:
        return "unknown"
    if commit.returncode != 0 or changes.returncode != 0 or not commit.stdout.strip():
        return "unknown"
    return commit.stdout.strip() + ("-dirty" if changes.stdout.strip() else "")


def sign_off_runs(command, name, whole=True):
    """The sign-off split into runs: command is the signoff program and its options."""
    program, extra = command[0], command[1:]
    runs = []
    for config, bench, corners in BENCHES:
        for corner in corners:
            out = f"build/records/{name}/{bench}-{corner}"
            runs.append((f"{bench} {corner}",
                         [program, "sim", config, bench, "--corner", corner, *extra, "--out", out]))
    for config in CONFIGURATIONS if whole else []:
        configuration = os.path.basename(config).removesuffix(".toml")
        out = f"build/records/{name}/{WHOLE}-{configuration}"
        runs.append((f"{WHOLE} {configuration}", [program, "run", config, *extra, "--out", out]))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--cpu", action="store_true",
                        help="run every bench and check of the sign-off apart, with the command's signoff and options")
    parser.add_argument("--benches-only", action="store_true",
                        help="with --cpu, leave out the whole sign-off runs, when CI times them")
    parser.add_argument("--directory", default="records")
    parser.add_argument("--parallel", type=int, default=1, help="runs side by side")
    parser.add_argument("--ci-run", action="store_true",
                        help="after the runs, time one whole bash .ci/run, alone, with /usr/bin/time")
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv:
        parser.error("the command follows --")
    split = argv.index("--")
    options = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command given")

    runs = sign_off_runs(command, options.name, not options.benches_only) if options.cpu else [(options.name, command)]
    # the revision is taken before the runs, which may outlast a later commit
    revision = git_revision(options.directory)

    os.makedirs(options.directory, exist_ok=True)
    path = os.path.join(options.directory, f"{options.name}.txt")
    failed = False
    # records are named in snake case and their make targets in kebab case
    target = options.name.replace("_", "-")
    lines = [
        f"Written by `make {target}` (araqsel/record.py); do not edit.",
        f"Run on {datetime.date.today().isoformat()} at revision {revision}.",
        "",
    ]
    table = ["| Run | Exit status | CPU seconds | Wall seconds |", "|---|---|---|---|"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.parallel)) as pool:
        results = list(pool.map(run_timed, [run for _, run in runs]))
    for (label, run), (status, output, seconds, wall) in zip(runs, results):
        failed |= status != 0
        table.append(f"| {label} | {status} | {seconds:.1f} | {wall:.1f} |")
        lines += [f"$ {shlex.join(run)}", output.rstrip(),
                  f"exit status {status}, {seconds:.1f} CPU seconds, {wall:.1f} wall seconds", ""]
    if options.cpu and not options.benches_only:
        # the benches are run again inside the whole runs, so only those add up
        total = sum(result[2] for (label, _), result in zip(runs, results) if label.startswith(WHOLE))
        table.append(f"| whole sign-off, faults included | | {total:.1f} | |")

    # the CI run goes last and alone, so that its wall time is its own
    if options.ci_run:
        run, status, output, seconds, wall = ci_run(options.name)
        lines.append(f"$ {shlex.join(run)}")
        lines.append(output.rstrip())
        if seconds is None:
            failed = True
            table.append(f"| {CI_LABEL} | {status} | unread | unread |")
            lines += [f"exit status {status}, time report unread", ""]
        else:
            failed |= status != 0
            table.append(f"| {CI_LABEL} | {status} | {seconds:.1f} | {wall:.1f} |")
            lines += [f"exit status {status}, {seconds:.1f} CPU seconds, {wall:.1f} wall seconds", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:3] + table + [""] + lines[3:]) + "\n")
    print(f"record written to {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
