import os
import stat
from pathlib import Path

import pytest

from araqsel import flow_bench

CASES = Path(__file__).parent / "cases"
STAGE = "sky130hd/araqsel_phase_gen/base"

FAKE_MAKE = """\
#!/usr/bin/env python3
import shutil, sys
from pathlib import Path
work = Path([word for word in sys.argv if word.startswith("WORK_HOME=")][0].split("=", 1)[1])
for kind in ("logs", "results"):
    (work / kind / "{stage}").mkdir(parents=True)
shutil.copy("{route}", work / "logs/{stage}/5_2_route.log")
for name in ("6_final.v", "6_final.spef"):
    (work / "results/{stage}" / name).write_text("")
"""

FAKE_STA = """\
#!/usr/bin/env python3
import sys
script = open(sys.argv[-1]).read()
print(open("{slow}" if "ss_n40C_1v60" in script else "{fast}").read())
"""


def case(name):
    return (CASES / name).read_text()


def tool(folder, name, text):
    path = folder / name
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def fake_tools(tmp_path, monkeypatch, route="flow_route_clean.log", slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    tools = tmp_path / "tools"
    tools.mkdir()
    tool(tools, "make", FAKE_MAKE.format(stage=STAGE, route=CASES / route))
    tool(tools, "sta", FAKE_STA.format(slow=CASES / slow, fast=CASES / fast))
    for name in ("openroad", "yosys"):
        tool(tools, name, "#!/bin/sh\nexit 1\n")
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    pdk = tmp_path / "pdk"
    (pdk / flow_bench.KIT_LIB).mkdir(parents=True)
    for lib in flow_bench.CORNER_LIBS.values():
        (pdk / flow_bench.KIT_LIB / lib).write_text("")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return ["--work", str(tmp_path / "work")]


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


# route log

def test_last_pass_counts_when_violations_fall():
    assert flow_bench.route_violations(case("flow_route_clean.log")) == 0


def test_last_pass_counts_when_violations_rise():
    assert flow_bench.route_violations(case("flow_route_left.log")) == 3 + 2


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 0.", "Number of violations = many."),
    ("Number of violations = 0.", "Number of violations = -1."),
    ("Found 0 net violations.", "Found 0.5 net violations."),
])
def test_garbled_route_count_fails(old, new):
    text = case("flow_route_clean.log")
    assert old in text
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(text.replace(old, new))


@pytest.mark.parametrize("cut", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_log_without_count_fails(cut):
    text = "".join(line for line in case("flow_route_clean.log").splitlines(True) if cut not in line)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(text)


# sta log

def test_slack_of_each_corner():
    assert flow_bench.read_slack(case("flow_sta_slow.log")) == pytest.approx((0.755813, 0.193176), abs=1e-6)
    assert flow_bench.read_slack(case("flow_sta_fast.log")) == pytest.approx((4.625382, 0.101980), abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("hold_slack = 0.1931764802798295\n", ""),
    ("setup_slack = 0.755813211188073", "setup_slack = 1e+30"),
    ("setup_slack = 0.755813211188073", "setup_slack = nan"),
    ("hold_slack = 0.1931764802798295", "hold_slack = 0.19 ns"),
    ("hold_slack = 0.1931764802798295", "hold_slack = 0.19\nhold_slack = 0.25"),
    ("Startpoint: reset_sync[1]", "Warning: There is 1 unconstrained endpoint.\nStartpoint: reset_sync[1]"),
    ("Startpoint: reset_sync[1]", "Error: araqsel_phase_gen.spef line 12, syntax error\nStartpoint: reset_sync[1]"),
])
def test_bad_sta_log_fails(old, new):
    text = case("flow_sta_slow.log")
    assert old in text
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_slack(text.replace(old, new))


# figures

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_figures_keep_corners_apart(order):
    slack = {"slow": (0.5, 0.2), "fast": (4.0, 0.1)}
    values = flow_bench.figures(0, {corner: slack[corner] for corner in order})
    assert values == {"route_violations": 0, "setup_slack_slow_ns": 0.5, "hold_slack_slow_ns": 0.2,
                      "setup_slack_fast_ns": 4.0, "hold_slack_fast_ns": 0.1}


def test_missing_corner_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.figures(0, {"slow": (0.5, 0.2)})


# whole bench on fake tools

def test_bench_prints_each_corner(tmp_path, monkeypatch, capsys):
    assert flow_bench.main(fake_tools(tmp_path, monkeypatch)) == 0
    assert printed(capsys.readouterr().out) == pytest.approx({
        "route_violations": 0, "setup_slack_slow_ns": 0.7558, "hold_slack_slow_ns": 0.1932,
        "setup_slack_fast_ns": 4.6254, "hold_slack_fast_ns": 0.1020})
    assert "ss_n40C_1v60" in (tmp_path / "work" / "sta_slow.tcl").read_text()
    assert "ff_n40C_1v95" in (tmp_path / "work" / "sta_fast.tcl").read_text()


def test_bench_prints_violations_for_the_row(tmp_path, monkeypatch, capsys):
    assert flow_bench.main(fake_tools(tmp_path, monkeypatch, route="flow_route_left.log")) == 0
    assert printed(capsys.readouterr().out)["route_violations"] == 5


@pytest.mark.parametrize("corner, old, name, other, other_value", [
    ("slow", "hold_slack = 0.1931764802798295", "hold_slack_slow_ns", "setup_slack_fast_ns", 4.6254),
    ("fast", "setup_slack = 4.625382430209436", "setup_slack_fast_ns", "hold_slack_slow_ns", 0.1932),
])
def test_bench_prints_negative_slack_for_the_row(tmp_path, monkeypatch, capsys, corner, old, name, other,
                                                 other_value):
    text = case(f"flow_sta_{corner}.log")
    assert old in text
    failing = tmp_path / f"sta_{corner}_failing.log"
    failing.write_text(text.replace(old, old.split(" = ")[0] + " = -0.0312"))
    assert flow_bench.main(fake_tools(tmp_path, monkeypatch, **{corner: failing})) == 0
    values = printed(capsys.readouterr().out)
    assert values[name] == pytest.approx(-0.0312)
    assert values[other] == pytest.approx(other_value)


def test_bench_fails_without_route_log(tmp_path, monkeypatch, capsys):
    arguments = fake_tools(tmp_path, monkeypatch)
    tool(tmp_path / "tools", "make", FAKE_MAKE.format(stage=STAGE, route=CASES / "flow_route_clean.log")
         + f"(work / 'logs/{STAGE}/5_2_route.log').unlink()\n")
    assert flow_bench.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_on_garbled_route_log(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "route_garbled.log"
    garbled.write_text(case("flow_route_clean.log").replace("Number of violations = 0.", "Number of violations = ?."))
    assert flow_bench.main(fake_tools(tmp_path, monkeypatch, route=garbled)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["", "setup_slack = 0.5\nhold_slack = zero\n"])
def test_bench_fails_on_missing_or_garbled_timing(tmp_path, monkeypatch, capsys, text):
    report = tmp_path / "sta_fast_garbled.log"
    report.write_text(text)
    assert flow_bench.main(fake_tools(tmp_path, monkeypatch, fast=report)) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    arguments = fake_tools(tmp_path, monkeypatch)
    tool(tmp_path / "tools", "make", FAKE_MAKE.format(stage=STAGE, route=CASES / "flow_route_clean.log")
         + "sys.exit(2)\n")
    assert flow_bench.main(arguments) == 1
    assert "make exited with 2" in capsys.readouterr().err


def test_bench_fails_when_sta_crashes(tmp_path, monkeypatch, capsys):
    arguments = fake_tools(tmp_path, monkeypatch)
    tool(tmp_path / "tools", "sta", "#!/bin/sh\necho 'setup_slack = 0.5'\necho 'hold_slack = 0.2'\nkill -SEGV $$\n")
    assert flow_bench.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_without_flow_home(tmp_path, monkeypatch):
    arguments = fake_tools(tmp_path, monkeypatch)
    monkeypatch.delenv("FLOW_HOME")
    assert flow_bench.main(arguments) == 1
    assert not (tmp_path / "work").exists()


def test_bench_fails_without_routed_netlist(tmp_path, monkeypatch):
    arguments = fake_tools(tmp_path, monkeypatch)
    tool(tmp_path / "tools", "make", FAKE_MAKE.format(stage=STAGE, route=CASES / "flow_route_clean.log")
         + f"(work / 'results/{STAGE}/6_final.v').unlink()\n")
    assert flow_bench.main(arguments) == 1
