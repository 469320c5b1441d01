import json
import math

import numpy as np
import pytest

from araqsel import model, model_sweeps

CASE = "tests/cases/model_nominal.json"


def test_flip_around_gain_closed_form():
    assert model_sweeps.flip_around_gain(1.0, 60, 0.85) == pytest.approx(1 / (1 + 1 / (1000 * 0.85)))
    assert model_sweeps.flip_around_gain(1.0, 40, 1.0) == pytest.approx(1 / 1.01)
    # a larger capacitor raises the feedback factor, so the gain error shrinks
    small = 1 - model_sweeps.flip_around_gain(0.5, 60, 0.85)
    large = 1 - model_sweeps.flip_around_gain(2.0, 60, 0.85)
    assert small == pytest.approx((1 + 2 * 0.15 / 0.85) / 1000, rel=2e-3)
    assert large == pytest.approx((1 + 0.15 / 0.85 / 2) / 1000, rel=2e-3)
    with pytest.raises(ValueError):
        model_sweeps.flip_around_gain(0.0)


def test_snr_of_a_known_record():
    n = np.arange(1024)
    generator = np.random.default_rng(1)
    noise = 0.01 * generator.standard_normal(1024) + 0.02j * generator.standard_normal(1024)
    record = 0.5 * np.exp(-2j * np.pi * 40 * n / 1024) + noise + 0.3 + 0.2 * (-1.0) ** n
    expected = 10 * math.log10(0.25 / (0.01 ** 2 + 0.02 ** 2))
    assert model_sweeps.snr_db(record, -40) == pytest.approx(expected, abs=0.5)
    assert model_sweeps.snr_db(record, 40) < -20


@pytest.mark.parametrize("record, index", [
    (np.ones(16), 3),
    (np.full(32, np.nan), 3),
    (np.zeros(7), 1),
    (np.exp(2j * np.pi * 3 * np.arange(32) / 32), 16),
])
def test_snr_fails_on_bad_records(record, index):
    with pytest.raises(ValueError):
        model_sweeps.snr_db(record, index)


def test_case_file_is_the_nominal_set():
    assert model.load(CASE) == model.nominal()


def test_sweeps_print_every_table(capsys):
    assert model_sweeps.main([CASE]) == 0
    text = capsys.readouterr().out
    for title in ("against IF", "each path error", "design review", "Noise"):
        assert title in text
    assert "| 0.9375 | 49.05 | 73.63 | 53.63 |" in text


def test_sweeps_fail_on_garbled_parameters(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    parameters = json.loads(open(CASE).read())
    del parameters["paths"]["d_plus"]
    path.write_text(json.dumps(parameters))
    assert model_sweeps.main([str(path)]) == 1
    assert model_sweeps.main([str(tmp_path / "missing.json")]) == 1
