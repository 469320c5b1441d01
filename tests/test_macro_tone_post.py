import numpy as np
import pytest

import synthetic_dqs
from araqsel import macro_tone_post, pairing


def prepare(tmp_path, monkeypatch, table=None, **options):
    table = table or synthetic_dqs.make_table(**options)
    table["v(window)"] = (table["v(window)"] == 1).astype(float)
    synthetic_dqs.write_table(tmp_path / macro_tone_post.TABLE, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)


def test_ideal_macro(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch)
    assert macro_tone_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == list(macro_tone_post.PRINTED)
    assert float(printed["thd_i_dbc"]) < -90 and float(printed["floor_i_dbc"]) < -90


def test_compressed_i_channel(tmp_path, monkeypatch):
    amplitude = synthetic_dqs.AMPLITUDE
    cubic = 0.04 / amplitude ** 2
    hd3 = (cubic * amplitude ** 2 / 4) / (1 - 3 * cubic * amplitude ** 2 / 4)
    prepare(tmp_path, monkeypatch, cubic_i=cubic)
    values = macro_tone_post.figures(tmp_path / macro_tone_post.TABLE, 0)
    assert values["floor_i_dbc"] == pytest.approx(20 * np.log10(hd3), abs=0.2)
    assert values["thd_i_dbc"] == pytest.approx(20 * np.log10(hd3), abs=0.2)
    assert values["thd_q_dbc"] < -90


def test_gain_factor_two(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch, scale=0.5)
    values = macro_tone_post.figures(tmp_path / macro_tone_post.TABLE, 0)
    assert values["gain_db"] == pytest.approx(-6.02, abs=0.05)


def test_q_shifted_one_slot_fails(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch, q_slot_shift=1)
    assert macro_tone_post.main() == 1
    assert "self-image" in capsys.readouterr().err


def test_short_record_fails(tmp_path, monkeypatch):
    table = synthetic_dqs.make_table()
    early = table["time"] < 4.0e-6
    prepare(tmp_path, monkeypatch, {name: values[early] for name, values in table.items()})
    with pytest.raises(pairing.PairingError):
        macro_tone_post.figures(tmp_path / macro_tone_post.TABLE, 0)


def test_not_a_number_fails(tmp_path, monkeypatch):
    table = synthetic_dqs.make_table()
    table["v(outd)"][(table["time"] > 2e-6) & (table["time"] < 2.5e-6)] = np.nan
    prepare(tmp_path, monkeypatch, table)
    assert macro_tone_post.main() == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_tone_post.main() == 1
