import pytest

from araqsel import stability_post
from test_phase_margin import FREQUENCY, injection_ratios, two_pole, two_pole_answer, write_wrdata

# second poles that give margins of about 60 and 46 degrees with the default loop
WIDE = 150e6
NARROW = 75e6


def write_state(folder, name, second=WIDE, gain=1000.0):
    voltage, current = injection_ratios(two_pole(FREQUENCY, gain=gain, second=second), 0.3)
    write_wrdata(folder / f"loop_{name}.txt", FREQUENCY, {"tv": voltage, "ti": current})


def write_all(folder, narrow=()):
    for names in stability_post.FIGURES.values():
        for name in names:
            write_state(folder, name, second=NARROW if name in narrow else WIDE)


def figures_printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


@pytest.mark.parametrize("narrow", ["i_hold_mux", "i_hold_idle"])
def test_worst_state_is_the_figure(tmp_path, narrow):
    write_all(tmp_path, narrow=[narrow])
    figures, states = stability_post.worst_margins(tmp_path)
    _, wide_margin = two_pole_answer(second=WIDE)
    _, narrow_margin = two_pole_answer(second=NARROW)
    assert wide_margin - narrow_margin > 10
    assert figures["pm_i_deg"] == pytest.approx(narrow_margin, abs=0.1)
    assert states[narrow].margin_deg == pytest.approx(narrow_margin, abs=0.1)
    for figure in ("pm_q_deg", "pm_az_deg", "pm_cm_i_deg", "pm_cm_q_deg", "pm_cm_az_deg"):
        assert figures[figure] == pytest.approx(wide_margin, abs=0.1)


@pytest.mark.parametrize("narrow", ["cm_q_hold_cm2", "cm_q_hold_cm1"])
def test_common_mode_figure_takes_its_own_states(tmp_path, narrow):
    write_all(tmp_path, narrow=[narrow])
    figures, _ = stability_post.worst_margins(tmp_path)
    _, wide_margin = two_pole_answer(second=WIDE)
    _, narrow_margin = two_pole_answer(second=NARROW)
    assert figures["pm_cm_q_deg"] == pytest.approx(narrow_margin, abs=0.1)
    assert figures["pm_q_deg"] == pytest.approx(wide_margin, abs=0.1)


def test_twice_the_loop_gain_shows(tmp_path):
    write_all(tmp_path)
    write_state(tmp_path, "i_autozero", gain=2000.0)
    figures, _ = stability_post.worst_margins(tmp_path)
    _, margin = two_pole_answer(gain=2000.0)
    assert figures["pm_az_deg"] == pytest.approx(margin, abs=0.1)


def test_main_prints_every_figure(tmp_path, capsys):
    write_all(tmp_path, narrow=["q_hold_gap"])
    assert stability_post.main([str(tmp_path)]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert set(printed) == set(stability_post.FIGURES)
    _, narrow_margin = two_pole_answer(second=NARROW)
    assert printed["pm_q_deg"] == pytest.approx(narrow_margin, abs=0.01)


def test_missing_state_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "loop_cm_i_hold_idle.txt").unlink()
    assert stability_post.main([str(tmp_path)]) == 1
    assert figures_printed(capsys.readouterr().out) == {}


def test_garbled_state_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / "loop_q_hold_mux.txt"
    path.write_text(path.read_text().replace("e+", "e*", 3))
    assert stability_post.main([str(tmp_path)]) == 1
    assert figures_printed(capsys.readouterr().out) == {}


def test_unstable_sign_fails(tmp_path):
    write_all(tmp_path)
    voltage, current = injection_ratios(two_pole(FREQUENCY), 0.3)
    write_wrdata(tmp_path / "loop_i_hold_mux.txt", FREQUENCY, {"tv": -voltage, "ti": -current})
    assert stability_post.main([str(tmp_path)]) == 1


def test_run_folder_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability_post.main([]) == 1
