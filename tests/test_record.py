import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from araqsel import record

ROOT = Path(__file__).resolve().parent.parent


def test_cpu_time_counts_work_not_waiting():
    busy = [sys.executable, "-c", "x = 0\nfor i in range(6_000_000): x += i"]
    idle = [sys.executable, "-c", "import time; time.sleep(1.0)"]
    status, _, busy_seconds, _ = record.run_timed(busy)
    assert status == 0
    status, _, idle_seconds, idle_wall = record.run_timed(idle)
    assert status == 0
    assert busy_seconds > 0.2
    assert idle_seconds < 0.5 * busy_seconds
    assert 1.0 <= idle_wall < 5.0


def test_failure_is_recorded(tmp_path):
    status = record.main(["failing", "--directory", str(tmp_path), "--", sys.executable, "-c", "import sys; sys.exit(3)"])
    assert status == 1
    text = (tmp_path / "failing.txt").read_text()
    assert "| failing | 3 |" in text


def test_missing_program_fails(tmp_path):
    status = record.main(["missing", "--directory", str(tmp_path), "--", "no-such-program-here"])
    assert status == 1
    assert "cannot run" in (tmp_path / "missing.txt").read_text()


def test_side_by_side_runs_keep_their_own_time(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "BENCHES", [("config.toml", "busy", ["tt"]), ("config.toml", "idle", ["tt"])])
    monkeypatch.setattr(record, "CONFIGURATIONS", [])
    busy = f"{sys.executable} -c 'x = 0\nfor i in range(6_000_000): x += i'"
    idle = f"{sys.executable} -c 'import time; time.sleep(1.0)'"
    script = tmp_path / "pick.sh"
    script.write_text(f'#!/bin/sh\nif [ "$3" = busy ]; then {busy}; else {idle}; fi\n')
    script.chmod(0o755)
    status = record.main(["pair", "--cpu", "--parallel", "2", "--directory", str(tmp_path), "--", str(script)])
    assert status == 0
    rows = {}
    for line in (tmp_path / "pair.txt").read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 3 and cells[1] in ("busy tt", "idle tt"):
            rows[cells[1]] = float(cells[3])
    assert rows["busy tt"] > 0.2
    assert rows["idle tt"] < 0.5 * rows["busy tt"]


def test_sign_off_runs_cover_every_bench_and_check():
    runs = dict(record.sign_off_runs(["signoff", "-j", "2"], "dr4"))
    assert runs["dqs slow"] == ["signoff", "sim", "signoff/araqsel.toml", "dqs", "--corner", "slow", "-j", "2",
                                "--out", "build/records/dr4/dqs-slow"]
    assert runs["sign-off araqsel_core"] == ["signoff", "run", "signoff/araqsel_core.toml", "-j", "2",
                                             "--out", "build/records/dr4/sign-off-araqsel_core"]
    assert len(runs) == sum(len(corners) for _, _, corners in record.BENCHES) + len(record.CONFIGURATIONS)


def test_total_counts_the_whole_runs_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "BENCHES", [("config.toml", "busy", ["tt"])])
    monkeypatch.setattr(record, "CONFIGURATIONS", ["config.toml"])
    script = tmp_path / "work.sh"
    script.write_text(f"#!/bin/sh\nif [ \"$1\" = run ]; then {sys.executable} -c 'x = 0\nfor i in range(6_000_000): x += i'; fi\n")
    script.chmod(0o755)
    assert record.main(["whole", "--cpu", "--directory", str(tmp_path), "--", str(script)]) == 0
    rows = {}
    for line in (tmp_path / "whole.txt").read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 3 and cells[3].replace(".", "").isdigit():
            rows[cells[1]] = float(cells[3])
    assert rows["busy tt"] < 0.2
    assert rows["whole sign-off, faults included"] == rows["sign-off config"] > 0.2


def repository(path):
    for command in (["git", "init", "-q"], ["git", "config", "user.email", "x@y"], ["git", "config", "user.name", "x"]):
        subprocess.run(command, cwd=path, check=True)
    (path / "circuit.spice").write_text("* one\n")
    (path / "records").mkdir()
    (path / "records" / "old.txt").write_text("old\n")
    subprocess.run(["git", "add", "-A"], cwd=path, check=True)
    subprocess.run(["git", "commit", "-qm", "start"], cwd=path, check=True)


def test_new_records_leave_the_revision_clean(tmp_path, monkeypatch):
    repository(tmp_path)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "records" / "old.txt").write_text("new\n")
    (tmp_path / "records" / "more.txt").write_text("new\n")
    assert not record.git_revision().endswith("-dirty")


def test_a_changed_source_marks_the_revision_dirty(tmp_path, monkeypatch):
    repository(tmp_path)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "circuit.spice").write_text("* two\n")
    assert record.git_revision().endswith("-dirty")


def test_benches_only_leaves_out_the_whole_runs():
    runs = dict(record.sign_off_runs(["signoff"], "dr4", whole=False))
    assert len(runs) == sum(len(corners) for _, _, corners in record.BENCHES)
    assert not any(label.startswith(record.WHOLE) for label in runs)


# benches that the sign-off judges

def limits_benches(config):
    """{(config, bench): corners} for every bench that a row of config's included limits reads."""
    text = tomllib.loads((ROOT / config).read_text())
    includes = text["include"] if isinstance(text["include"], list) else [text["include"]]
    found = {}
    for include in includes:
        limits = tomllib.loads((ROOT / include).read_text())
        every = [corner["name"] for corner in limits["corner"]]
        for row in limits["spec"]:
            bench = row["figure"].split(".")[0]
            # mismatch rows run at the typical corner unless they name their own
            corners = row.get("corners", ["tt"] if "samples" in row else every)
            found.setdefault((config, bench), set()).update(corners)
    benches = {bench["name"] for bench in text["bench"]}
    assert {bench for _, bench in found} <= benches
    return found


def test_benches_are_those_the_rows_read():
    expected = {**limits_benches(record.MODELS), **limits_benches(record.CORE)}
    listed = {(config, bench): set(corners) for config, bench, corners in record.BENCHES}
    assert listed == expected


# time report of the CI run

def test_time_report_gives_wall_and_cpu():
    assert record.read_time("wall 5423.17 user 20311.52 system 1210.48\n") == pytest.approx((5423.17, 21522.00))


def test_time_report_of_a_failed_run_is_read():
    text = "Command exited with non-zero status 1\nwall 12.50 user 3.25 system 0.75\n"
    assert record.read_time(text) == pytest.approx((12.50, 4.00))


@pytest.mark.parametrize("text", [
    "",
    "Command terminated by signal 9\n",
    "wall 5423.17 user 20311.52\n",
    "wall 1:30:23 user 20311.52 system 1210.48\n",
    "5423.17 20311.52 1210.48\n",
    "wall 5423.17 user 20311.52 system 1210.48\nwall 1.00 user 1.00 system 1.00\n",
    "bash: .ci/run: No such file or directory\nwall 0.01 user 0.00 system 0.00\n",
])
def test_garbled_or_missing_time_report_fails(text):
    with pytest.raises(record.RecordError):
        record.read_time(text)


def fake_ci(tmp_path, monkeypatch, script):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "ci.sh").write_text(script)
    monkeypatch.setattr(record, "CI_RUN", ["sh", str(tmp_path / "ci.sh")])


def ci_row(path):
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 4 and cells[1] == record.CI_LABEL:
            return cells[2:5]
    raise AssertionError("no row of the CI run")


# stands in for GNU time: -o REPORT -f FORMAT COMMAND..., with the children's usage in %U and %S
FAKE_TIME = """\
#!{python}
import resource, subprocess, sys, time
report, form, command = sys.argv[2], sys.argv[4], sys.argv[5:]
start = time.monotonic()
status = subprocess.run(command).returncode
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
with open(report, "w") as out:
    if status:
        out.write(f"Command exited with non-zero status {{status}}\\n")
    figures = {{"%e": time.monotonic() - start, "%U": usage.ru_utime, "%S": usage.ru_stime}}
    for code, value in figures.items():
        form = form.replace(code, f"{{value:.2f}}")
    out.write(form + "\\n")
sys.exit(status)
"""


def fake_time(tmp_path, monkeypatch, text):
    path = tmp_path / "time.py"
    path.write_text(text)
    path.chmod(0o755)
    monkeypatch.setattr(record, "TIME", str(path))


def test_ci_run_is_timed(tmp_path, monkeypatch):
    fake_ci(tmp_path, monkeypatch, f"{sys.executable} -c 'x = 0\nfor i in range(6_000_000): x += i'\nsleep 1\n")
    fake_time(tmp_path, monkeypatch, FAKE_TIME.format(python=sys.executable))
    assert record.main(["ci", "--ci-run", "--directory", "records", "--", "true"]) == 0
    status, seconds, wall = ci_row(tmp_path / "records" / "ci.txt")
    assert status == "0"
    assert 0.2 < float(seconds) < float(wall)
    assert float(wall) >= 1.0


def test_failed_ci_run_fails_the_record(tmp_path, monkeypatch):
    fake_ci(tmp_path, monkeypatch, "exit 4\n")
    fake_time(tmp_path, monkeypatch, FAKE_TIME.format(python=sys.executable))
    assert record.main(["ci", "--ci-run", "--directory", "records", "--", "true"]) == 1
    status, seconds, _ = ci_row(tmp_path / "records" / "ci.txt")
    assert status == "4"
    assert seconds != "unread"


def test_missing_time_report_fails_the_record(tmp_path, monkeypatch):
    fake_ci(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.setattr(record, "TIME", "no-such-time-program")
    stale = tmp_path / "build" / "records" / "ci" / "ci_run.time"
    stale.parent.mkdir(parents=True)
    stale.write_text("wall 1.00 user 1.00 system 1.00\n")
    assert record.main(["ci", "--ci-run", "--directory", "records", "--", "true"]) == 1
    text = (tmp_path / "records" / "ci.txt").read_text()
    assert ci_row(tmp_path / "records" / "ci.txt") == ["127", "unread", "unread"]
    assert "no time report" in text


def test_garbled_time_report_fails_the_record(tmp_path, monkeypatch):
    fake_ci(tmp_path, monkeypatch, "exit 0\n")
    fake_time(tmp_path, monkeypatch, '#!/bin/sh\necho "0:12.50elapsed 3.25user" > "$2"\n')
    assert record.main(["ci", "--ci-run", "--directory", "records", "--", "true"]) == 1
    text = (tmp_path / "records" / "ci.txt").read_text()
    assert ci_row(tmp_path / "records" / "ci.txt") == ["0", "unread", "unread"]
    assert "unreadable line in the time report" in text


def test_record_names_its_make_target(tmp_path):
    assert record.main(["ota_offset_spread", "--directory", str(tmp_path), "--", "true"]) == 0
    first = (tmp_path / "ota_offset_spread.txt").read_text().splitlines()[0]
    assert first.startswith("Written by `make ota-offset-spread`")
