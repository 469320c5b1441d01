import numpy as np
import pytest

import synthetic_fit
from araqsel import mismatch_post, pairing, path_fit


def fitted(tmp_path, **options):
    path = tmp_path / "mismatch.dat"
    synthetic_fit.write_table(path, synthetic_fit.make_table(**options))
    table = pairing.read_table(path, list(mismatch_post.NAMES.values()))
    return path_fit.fit(pairing.pair_samples(table, mismatch_post.NAMES))


def spread_paths():
    paths = synthetic_fit.nominal_paths()
    for index, name in enumerate(sorted(paths)):
        paths[name] = {"gain": 0.99 + 0.002 * index, "delay_s": (0.5 + 0.2 * index) * 1e-9}
    return paths


def test_gains_delays_and_offsets_are_recovered(tmp_path):
    paths = spread_paths()
    offsets = {"i": [1e-3, -2e-3, 3e-3, 0.5e-3], "q": [4e-3, -1e-3, 2e-3, -3e-3]}
    parameters, slot_offsets = fitted(tmp_path, paths=paths, slot_offsets=offsets)
    for name, entry in paths.items():
        assert parameters["paths"][name]["gain"] == pytest.approx(entry["gain"], abs=1e-6)
        assert parameters["paths"][name]["delay_s"] == pytest.approx(entry["delay_s"], abs=5e-12)
    assert slot_offsets["i"] == pytest.approx(offsets["i"], abs=1e-9)
    assert slot_offsets["q"] == pytest.approx(offsets["q"], abs=1e-9)
    assert parameters["offset_v"]["i_dc"] == pytest.approx(np.mean(offsets["i"]), abs=1e-9)
    assert parameters["offset_v"]["q_alt"] == pytest.approx(np.mean(np.array(offsets["q"]) * [1, -1, 1, -1]), abs=1e-9)


def test_a_path_that_inverts_keeps_its_sign(tmp_path):
    # bank b wired straight into the multiplexer turns both d paths over
    paths = synthetic_fit.nominal_paths()
    paths["d_plus"]["gain"] = -1.0
    paths["d_minus"]["gain"] = -1.0
    parameters, _ = fitted(tmp_path, paths=paths)
    assert parameters["paths"]["d_plus"]["gain"] == pytest.approx(-1.0, abs=1e-6)
    assert parameters["paths"]["c_plus"]["gain"] == pytest.approx(1.0, abs=1e-6)


def test_late_and_early_paths_are_told_apart(tmp_path):
    paths = synthetic_fit.nominal_paths()
    paths["a_plus"]["delay_s"] = 2e-9
    paths["b_plus"]["delay_s"] = -1e-9
    parameters, _ = fitted(tmp_path, paths=paths)
    assert parameters["paths"]["a_plus"]["delay_s"] == pytest.approx(2e-9, abs=5e-12)
    assert parameters["paths"]["b_plus"]["delay_s"] == pytest.approx(-1e-9, abs=5e-12)
    assert parameters["paths"]["a_minus"]["delay_s"] == pytest.approx(0.0, abs=5e-12)


def test_a_record_without_frames_fails(tmp_path):
    with pytest.raises(path_fit.FitError):
        fitted(tmp_path, windows=False)


def test_a_short_record_fails(tmp_path):
    table = synthetic_fit.make_table()
    cut = table["time"] < synthetic_fit.frame_starts()[2] + 4 * synthetic_fit.PERIOD
    path = tmp_path / "mismatch.dat"
    synthetic_fit.write_table(path, {name: column[cut] for name, column in table.items()})
    table = pairing.read_table(path, list(mismatch_post.NAMES.values()))
    with pytest.raises(path_fit.FitError):
        path_fit.fit(pairing.pair_samples(table, mismatch_post.NAMES))
