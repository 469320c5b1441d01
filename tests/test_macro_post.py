import pytest

import synthetic_dqs
from araqsel import macro_post

FRAMING = {
    "iq_period": 100e-9,
    "iq_high": 50e-9,
    "frame_period": 400e-9,
    "frame_start": 1.0e-6,
    "frame_stop": 1.8e-6,
    "ivdda": -200e-6,
    "ivddd": -50e-6,
    "supply": 1.8,
}


def write_framing(directory, **changes):
    values = dict(FRAMING, **changes)
    text = "".join(f"{name} {value!r}\n" for name, value in values.items())
    (directory / macro_post.FRAMING).write_text(text)


def write_record(directory, sel=0, **options):
    table = synthetic_dqs.make_table(sel=sel, **options)
    table["v(window)"] = (table["v(window)"] == 1).astype(float)
    synthetic_dqs.write_table(directory / macro_post.TABLE, table)


def test_power_of_each_supply(tmp_path):
    write_framing(tmp_path, ivdda=-300e-6, ivddd=-100e-6)
    write_record(tmp_path)
    values = macro_post.figures(tmp_path, 0)
    assert values["power_vdda_uw"] == pytest.approx(540.0)
    assert values["power_vddd_uw"] == pytest.approx(180.0)
    assert values["power_uw"] == pytest.approx(720.0)


def test_supplies_are_not_swapped(tmp_path):
    write_framing(tmp_path, ivdda=-100e-6, ivddd=-300e-6)
    write_record(tmp_path)
    values = macro_post.figures(tmp_path, 0)
    assert values["power_vdda_uw"] == pytest.approx(180.0)
    assert values["power_vddd_uw"] == pytest.approx(540.0)


@pytest.mark.parametrize("sel", [0, 1])
def test_gain_and_self_image(tmp_path, sel):
    write_framing(tmp_path)
    write_record(tmp_path, sel=sel, scale=0.5)
    values = macro_post.figures(tmp_path, sel)
    assert values["gain_db"] == pytest.approx(-6.02, abs=0.05)
    assert values["self_image_dbc"] < -90
    assert values["thd_i_dbc"] < -90 and values["thd_q_dbc"] < -90


@pytest.mark.parametrize("change", [
    {"iq_period": 200e-9},
    {"iq_period": 50e-9},
    {"iq_high": 25e-9},
    {"iq_high": 75e-9},
    {"frame_period": 300e-9},
    {"frame_period": 800e-9},
    {"frame_stop": 2.2e-6},
])
def test_a_framing_miss_voids_the_power(tmp_path, change):
    write_framing(tmp_path, **change)
    write_record(tmp_path)
    with pytest.raises(macro_post.FramingError):
        macro_post.figures(tmp_path, 0)


def test_current_into_a_supply_fails(tmp_path):
    write_framing(tmp_path, ivddd=50e-6)
    write_record(tmp_path)
    with pytest.raises(macro_post.FramingError):
        macro_post.figures(tmp_path, 0)


def test_slot_slip_shows_in_the_self_image(tmp_path):
    write_framing(tmp_path)
    write_record(tmp_path, q_slot_shift=1)
    assert macro_post.figures(tmp_path, 0)["self_image_dbc"] > -30


def test_missing_quantity_fails(tmp_path, monkeypatch):
    write_framing(tmp_path)
    text = (tmp_path / macro_post.FRAMING).read_text()
    (tmp_path / macro_post.FRAMING).write_text(text.replace("iq_high", "#"))
    write_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_post.main() == 1


def test_garbled_number_fails(tmp_path, monkeypatch):
    write_framing(tmp_path)
    text = (tmp_path / macro_post.FRAMING).read_text()
    (tmp_path / macro_post.FRAMING).write_text(text.replace("1.8\n", "1.8v\n"))
    write_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_post.main() == 1


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_post.main() == 1
    write_framing(tmp_path)
    assert macro_post.main() == 1


def test_printed_lines(tmp_path, monkeypatch, capsys):
    write_framing(tmp_path)
    write_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    assert macro_post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "power_uw = 450.000"
