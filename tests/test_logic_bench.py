import subprocess
from pathlib import Path

import pytest

from araqsel import logic_bench
from araqsel.logic_bench import BenchError, read_figures

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_outputs_give_zero():
    assert read_figures(case("logic_sequence.log"), ["checks", "failures"]) == {"checks": 22287, "failures": 0}
    assert read_figures(case("logic_reset.log"), ["unknown_outputs"]) == {"unknown_outputs": 0}


def test_mismatch_lines_do_not_hide_the_count():
    assert read_figures(case("logic_sequence_failing.log"), ["failures"]) == {"failures": 208}


def test_missing_line_fails():
    text = case("logic_sequence.log").replace("failures = 0\n", "")
    with pytest.raises(BenchError, match="no failures"):
        read_figures(text, ["failures"])
    with pytest.raises(BenchError, match="no unknown_outputs"):
        read_figures(case("logic_sequence.log"), ["unknown_outputs"])
    with pytest.raises(BenchError):
        read_figures("", ["checks"])


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures = "])
def test_garbled_count_fails(line):
    text = case("logic_sequence.log").replace("failures = 0", line)
    with pytest.raises(BenchError):
        read_figures(text, ["failures"])


def test_count_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures("failures = 0\nfailures = 3\n", ["failures"])


def test_real_bench_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(Path(__file__).parent.parent)
    assert logic_bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "sequence.log").is_file() and (tmp_path / "reset.log").is_file()


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.chdir(Path(__file__).parent.parent)
    assert logic_bench.main([]) == 1
    assert "iverilog did not run" in capsys.readouterr().err


def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main([]) == 1
    assert "iverilog exited" in capsys.readouterr().err


@pytest.mark.parametrize("counts", [(3, 0), (0, 1)])
def test_counts_are_printed_for_the_rows(tmp_path, monkeypatch, capsys, counts):
    results = dict(zip(("failures", "unknown_outputs"), counts))
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, name, testbench, top, figure, root: results[figure])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [f"failures = {counts[0]}", f"unknown_outputs = {counts[1]}"]


def test_selection_applied_at_once_is_counted(tmp_path, monkeypatch, capsys):
    root = Path(__file__).parent.parent
    for name in ("rtl/araqsel_phase_gen.sv", "rtl/araqsel_phase_gen_tb.sv", "rtl/araqsel_phase_gen_reset_tb.sv"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((root / name).read_text())
    patch = (root / "tests/faults/logic_sel_at_once.patch").read_text()
    assert subprocess.run(["patch", "-p1"], cwd=tmp_path, input=patch, text=True, capture_output=True).returncode == 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main([]) == 0
    out = capsys.readouterr().out
    assert "unknown_outputs = 0" in out and "failures = 0" not in out


@pytest.mark.parametrize("case", ["logic_selector_on_az_edge", "logic_bank_selector_on_bp_edge",
                                  "logic_short_on_sampling_edge", "logic_refresh_in_step"])
def test_edge_order_and_refresh_slips_are_counted(tmp_path, monkeypatch, capsys, case):
    root = Path(__file__).parent.parent
    for name in ("rtl/araqsel_phase_gen.sv", "rtl/araqsel_phase_gen_tb.sv", "rtl/araqsel_phase_gen_reset_tb.sv"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((root / name).read_text())
    patch = (root / "tests/cases" / f"{case}.patch").read_text()
    assert subprocess.run(["patch", "-p1"], cwd=tmp_path, input=patch, text=True, capture_output=True).returncode == 0
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main([]) == 0
    assert "failures = 0" not in capsys.readouterr().out
