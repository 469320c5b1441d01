import os
import stat
import textwrap

import pytest

from araqsel import bias_bench

FAKE_NGSPICE = """\
#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
read = "trim reading" in deck or "every trim code" in deck
print("Circuit: fake")
for code in re.findall(r"let ibias_code_(\\d+)", deck):
    value = {reading} * (24 + int(code)) / 32 * (1.0 if read else {drift})
    print(f"ibias_code_{{code}} = {{value:.6e}}" if "{mode}" == "good" else {bad_line!r})
sys.exit({status})
"""


def fake_ngspice(tmp_path, monkeypatch, reading=11.487, drift=1.0, mode="good", bad_line="", status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(reading=reading, drift=drift, mode=mode, bad_line=bad_line, status=status))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"SIGNOFF_DIR": run, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-20"}.items():
        monkeypatch.setenv(name, str(value))
    return run


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_trimmed_point_from_fake_ngspice(tmp_path, monkeypatch, capsys):
    run = fake_ngspice(tmp_path, monkeypatch, reading=11.487, drift=1.02)
    assert bias_bench.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 4
    assert printed["ibias_read_ua"] == pytest.approx(11.487, rel=1e-5)
    assert printed["ibias_ua"] == pytest.approx(11.487 * 28 / 32 * 1.02, rel=1e-5)
    assert printed["error_pct"] == pytest.approx((11.487 * 28 / 32 * 1.02 - 10) * 10, abs=1e-3)
    point = (run / "bias_point.sp").read_text()
    assert "option temp=-20.0" in point and "VDDA VDDA 0 1.62" in point
    assert "alter VTRIM2 dc=1.62" in point and "alter VTRIM3 dc=0" in point
    read = (run / "bias_read.sp").read_text()
    assert "option temp=27.0" in read and "alter VTRIM3 dc=1.8" in read


def test_low_current_gives_negative_error(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, reading=9.0, drift=0.95)
    assert bias_bench.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 12
    assert printed["error_pct"] == pytest.approx((9.0 * 36 / 32 * 0.95 - 10) * 10, abs=1e-3)
    assert printed["error_pct"] < 0


def test_all_codes(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, reading=10.0)
    assert bias_bench.main(["--all-codes"]) == 0
    printed = figures(capsys.readouterr().out)
    assert len(printed) == 16
    assert printed["ibias_code_0_ua"] == pytest.approx(7.5)
    assert printed["ibias_code_15_ua"] == pytest.approx(12.1875)


@pytest.mark.parametrize("options", [
    {"mode": "bad", "bad_line": "ibias_code_8 = garbage"},
    {"mode": "bad", "bad_line": "ibias_code_8 = nan"},
    {"mode": "bad", "bad_line": "Error: no such vector i(vmeas)"},
    {"mode": "bad", "bad_line": ""},
    {"status": 1},
])
def test_garbled_or_failed_run_fails(tmp_path, monkeypatch, capsys, options):
    fake_ngspice(tmp_path, monkeypatch, **options)
    assert bias_bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bias_bench.main([]) != 0


def test_read_values_from_a_log():
    log = textwrap.dedent("""\
        Note: No compatibility mode selected!
        Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
        ibias_code_8 = 1.012300e+01
        ibias_code_3 = 8.544400e+00
        """)
    assert bias_bench.read_values(log, ["ibias_code_3", "ibias_code_8"]) == {"ibias_code_3": 8.5444, "ibias_code_8": 10.123}
    with pytest.raises(bias_bench.BenchError):
        bias_bench.read_values(log, ["ibias_code_4"])
    with pytest.raises(bias_bench.BenchError):
        bias_bench.read_values(log + "Timestep too small\n", ["ibias_code_8"])
