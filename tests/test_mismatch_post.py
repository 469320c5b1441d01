import json

import numpy as np
import pytest

import synthetic_fit
from araqsel import mismatch_post, pairing


def table_with(tmp_path, paths=None, i_offset=0.0, bank_a=0.0, bank_b=0.0):
    offsets = {"i": [i_offset] * 4, "q": [bank_a, bank_b, bank_a, bank_b]}
    path = tmp_path / "mismatch.dat"
    synthetic_fit.write_table(path, synthetic_fit.make_table(paths=paths, slot_offsets=offsets))
    return path


@pytest.mark.parametrize("bank_a, bank_b, worse", [
    (3e-3, -1e-3, 3.0), (-1e-3, 3e-3, 3.0), (-3e-3, 1e-3, -3.0), (1e-3, -3e-3, -3.0)])
def test_worse_bank_keeps_its_sign(tmp_path, bank_a, bank_b, worse):
    values, _ = mismatch_post.figures(table_with(tmp_path, i_offset=2e-3, bank_a=bank_a, bank_b=bank_b))
    assert values["offset_i_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(worse, abs=1e-6)
    assert values["offset_q_bank_a_mv"] == pytest.approx(1e3 * bank_a, abs=1e-6)
    assert values["offset_q_bank_b_mv"] == pytest.approx(1e3 * bank_b, abs=1e-6)


def test_dc_only_offset_is_equal_in_both_banks(tmp_path):
    values, parameters = mismatch_post.figures(table_with(tmp_path, i_offset=-4e-3, bank_a=0.5e-3, bank_b=0.5e-3))
    assert values["offset_i_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert values["offset_q_mv"] == pytest.approx(0.5, abs=1e-6)
    assert parameters["offset_v"]["q_alt"] == pytest.approx(0.0, abs=1e-9)


def test_chopped_offset_is_not_averaged_away(tmp_path):
    # an fs/2 offset that an average over both banks would cancel
    values, parameters = mismatch_post.figures(table_with(tmp_path, bank_a=-2.5e-3, bank_b=2.5e-3))
    assert abs(values["offset_q_mv"]) == pytest.approx(2.5, abs=1e-6)
    assert parameters["offset_v"]["q_alt"] == pytest.approx(-2.5e-3, abs=1e-9)
    assert parameters["offset_v"]["q_dc"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_paths_leave_no_image(tmp_path):
    values, _ = mismatch_post.figures(table_with(tmp_path))
    assert values["model_irr_noise_free_db"] > 150
    assert values["image_path_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_one_bank_gain_error_sets_the_model_image_rejection(tmp_path):
    # bank b 1 % high: ((a - b) - (c - d)) / 4 = 0.25 % of the tone in each of the two image products
    paths = synthetic_fit.nominal_paths()
    paths["d_plus"]["gain"] = 1.01
    paths["d_minus"]["gain"] = 1.01
    values, _ = mismatch_post.figures(table_with(tmp_path, paths=paths))
    assert values["c_minus_d_pct"] == pytest.approx(1.0, abs=1e-4)
    assert values["a_minus_b_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["image_path_error_pct"] == pytest.approx(1.0, abs=1e-4)
    carried = (1 + 1 + 1 + 1.01) / 4
    expected = 20 * np.log10(carried / 0.0025) - 10 * np.log10(2)
    assert values["model_irr_noise_free_db"] == pytest.approx(expected, abs=0.05)


def test_bank_b_turned_over_fails_the_row(tmp_path):
    paths = synthetic_fit.nominal_paths()
    paths["d_plus"]["gain"] = -1.0
    paths["d_minus"]["gain"] = -1.0
    values, _ = mismatch_post.figures(table_with(tmp_path, paths=paths))
    assert values["model_irr_db"] < 10


def test_printed_lines_and_parameters(tmp_path, monkeypatch, capsys):
    table_with(tmp_path, i_offset=1e-3, bank_a=2e-3, bank_b=-3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[:4] == ["offset_i_mv = 1", "offset_q_mv = -3", "offset_q_bank_a_mv = 2", "offset_q_bank_b_mv = -3"]
    assert lines[4].startswith("model_irr_db = ")
    saved = json.loads((tmp_path / mismatch_post.PARAMETERS).read_text())
    assert saved["paths"]["a_plus"]["gain"] == pytest.approx(1.0, abs=1e-6)


def test_short_record_fails(tmp_path, monkeypatch):
    table = synthetic_fit.make_table()
    cut = table["time"] < synthetic_fit.frame_starts()[2]
    synthetic_fit.write_table(tmp_path / "mismatch.dat", {name: column[cut] for name, column in table.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch_post.main() == 1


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


def test_record_pairs_are_read_from_the_pins(tmp_path):
    path = table_with(tmp_path)
    table = pairing.read_table(path, list(mismatch_post.NAMES.values()))
    windows = sorted({pair.window for pair in pairing.pair_samples(table, mismatch_post.NAMES)})
    assert windows == [0, 1, 2, 3]
