import pytest

import synthetic_dqs
from araqsel import mismatch_post, pairing


def table_with(tmp_path, **options):
    table = synthetic_dqs.make_table(amplitude=0.0, **options)
    table["v(window)"] = (table["time"] > 1e-6).astype(float)
    path = tmp_path / "mismatch.dat"
    synthetic_dqs.write_table(path, table)
    return path


@pytest.mark.parametrize("bank_a, bank_b, worse", [
    (3e-3, -1e-3, 3.0), (-1e-3, 3e-3, 3.0), (-3e-3, 1e-3, -3.0), (1e-3, -3e-3, -3.0)])
def test_worse_bank_keeps_its_sign(tmp_path, bank_a, bank_b, worse):
    values = mismatch_post.offsets(table_with(tmp_path, offsets=(2e-3, bank_a, bank_b)))
    assert values["offset_i_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(worse, abs=1e-6)
    assert values["offset_q_bank_a_mv"] == pytest.approx(1e3 * bank_a, abs=1e-6)
    assert values["offset_q_bank_b_mv"] == pytest.approx(1e3 * bank_b, abs=1e-6)


def test_dc_only_offset_is_equal_in_both_banks(tmp_path):
    values = mismatch_post.offsets(table_with(tmp_path, offsets=(-4e-3, 0.5e-3, 0.5e-3)))
    assert values["offset_i_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(0.5, abs=1e-6)


def test_chopped_offset_is_not_averaged_away(tmp_path):
    # an fs/2 offset that an average over both banks would cancel
    values = mismatch_post.offsets(table_with(tmp_path, offsets=(0.0, -2.5e-3, 2.5e-3)))
    assert abs(values["offset_q_mv"]) == pytest.approx(2.5, abs=1e-6)
    assert values["offset_q_bank_a_mv"] == pytest.approx(-2.5, abs=1e-6)
    assert values["offset_q_bank_b_mv"] == pytest.approx(2.5, abs=1e-6)


def test_printed_lines(tmp_path, monkeypatch, capsys):
    table_with(tmp_path, offsets=(1e-3, 2e-3, -3e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[:4] == ["offset_i_mv = 1.0000", "offset_q_mv = -3.0000",
                         "offset_q_bank_a_mv = 2.0000", "offset_q_bank_b_mv = -3.0000"]


def test_short_record_fails(tmp_path):
    table = synthetic_dqs.make_table(amplitude=0.0)
    table["v(window)"] = ((table["time"] > 1e-6) & (table["time"] < 1.5e-6)).astype(float)
    synthetic_dqs.write_table(tmp_path / "mismatch.dat", table)
    with pytest.raises(pairing.PairingError):
        mismatch_post.offsets(tmp_path / "mismatch.dat")


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = table_with(tmp_path)
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 1


def test_directory_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mismatch_post.main() == 2
