import pytest

import synthetic_dqs
from araqsel import mismatch_post, pairing


def table_with(tmp_path, **options):
    table = synthetic_dqs.make_table(amplitude=0.0, **options)
    table["v(window)"] = (table["time"] > 1e-6).astype(float)
    path = tmp_path / "mismatch.dat"
    synthetic_dqs.write_table(path, table)
    return path


@pytest.mark.parametrize("bank_a, bank_b", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_known_offsets(tmp_path, bank_a, bank_b):
    values = mismatch_post.offsets(table_with(tmp_path, offsets=(2e-3, bank_a, bank_b)))
    assert values["offset_i_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(1.0, abs=1e-6)
    assert values["offset_q_alternating_mv"] == pytest.approx(1e3 * (bank_a - bank_b) / 2, abs=1e-6)


def test_negative_offset_keeps_its_sign(tmp_path):
    values = mismatch_post.offsets(table_with(tmp_path, offsets=(-4e-3, 0.5e-3, 0.5e-3)))
    assert values["offset_i_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(0.5, abs=1e-6)


def test_short_record_fails(tmp_path):
    table = synthetic_dqs.make_table(amplitude=0.0)
    table["v(window)"] = ((table["time"] > 1e-6) & (table["time"] < 1.5e-6)).astype(float)
    synthetic_dqs.write_table(tmp_path / "mismatch.dat", table)
    with pytest.raises(pairing.PairingError):
        mismatch_post.offsets(tmp_path / "mismatch.dat")


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 1


def test_directory_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mismatch_post.main() == 2
