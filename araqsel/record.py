"""Run a design-review command and keep its output, pass or fail, under records/."""

import argparse
import concurrent.futures
import datetime
import os
import subprocess
import sys
import tempfile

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


def run_timed(command):
    """Run command; return its exit status, output and the CPU seconds of it and its children."""
    with tempfile.TemporaryFile("w+") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            return 127, f"cannot run {command[0]}: {error}\n", 0.0

        # wait4 gives this child's own usage, so runs can go side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        return process.returncode, log.read(), usage.ru_utime + usage.ru_stime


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
    lines = [
        f"Written by `make {options.name}` (araqsel/record.py); do not edit.",
        f"Run on {datetime.date.today().isoformat()} at revision {revision}.",
        "",
    ]
    table = ["| Run | Exit status | CPU seconds |", "|---|---|---|"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.parallel)) as pool:
        results = list(pool.map(run_timed, [run for _, run in runs]))
    for (label, run), (status, output, seconds) in zip(runs, results):
        failed |= status != 0
        table.append(f"| {label} | {status} | {seconds:.1f} |")
        lines += [f"$ {' '.join(run)}", output.rstrip(), f"exit status {status}, {seconds:.1f} CPU seconds", ""]
    if options.cpu and not options.benches_only:
        # the benches are run again inside the whole runs, so only those add up
        total = sum(seconds for (label, _), (_, _, seconds) in zip(runs, results) if label.startswith(WHOLE))
        table.append(f"| whole sign-off, faults included | | {total:.1f} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:3] + table + [""] + lines[3:]) + "\n")
    print(f"record written to {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
