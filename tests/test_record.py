import subprocess
import sys

from araqsel import record


def test_cpu_time_counts_work_not_waiting():
    busy = [sys.executable, "-c", "x = 0\nfor i in range(6_000_000): x += i"]
    idle = [sys.executable, "-c", "import time; time.sleep(1.0)"]
    status, _, busy_seconds = record.run_timed(busy)
    assert status == 0
    status, _, idle_seconds = record.run_timed(idle)
    assert status == 0
    assert busy_seconds > 0.2
    assert idle_seconds < 0.5 * busy_seconds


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
