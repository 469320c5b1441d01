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
    monkeypatch.setattr(record, "BENCHES", {"busy": ["tt"], "idle": ["tt"]})
    busy = f"{sys.executable} -c 'x = 0\nfor i in range(6_000_000): x += i'"
    idle = f"{sys.executable} -c 'import time; time.sleep(1.0)'"
    script = tmp_path / "pick.sh"
    script.write_text(f'if [ "$1" = busy ]; then {busy}; else {idle}; fi\n')
    status = record.main(["pair", "--cpu", "--parallel", "2", "--directory", str(tmp_path), "--",
                          "sh", str(script), "BENCH"])
    assert status == 0
    rows = {}
    for line in (tmp_path / "pair.txt").read_text().splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 3 and cells[1] in ("busy tt", "idle tt"):
            rows[cells[1]] = float(cells[3])
    assert rows["busy tt"] > 0.2
    assert rows["idle tt"] < 0.5 * rows["busy tt"]
