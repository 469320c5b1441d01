import numpy as np
import pytest

import synthetic_fit
from araqsel import agreement_bench, model, pairing, spectrum


def record_of(tmp_path, paths):
    path = tmp_path / "agreement.dat"
    synthetic_fit.write_table(path, synthetic_fit.make_table(paths=paths, tone_sel=agreement_bench.SEL))
    return path


def skewed_paths(delay):
    # the I pins' paths later than the Q pins' paths, as a slower source on the I pair gives
    paths = synthetic_fit.nominal_paths()
    for name in ("a_plus", "a_minus", "d_plus", "d_minus"):
        paths[name]["delay_s"] = delay
    return paths


def test_image_bins():
    assert agreement_bench.image_bins(0) == (-11, (-5, 5))
    assert agreement_bench.image_bins(1) == (11, (-5, 5))


def test_image_figures_read_a_known_leak():
    index = np.arange(spectrum.RECORD)
    tone = np.exp(-2j * np.pi * 11 * index / spectrum.RECORD)
    leak = 1e-3 * np.exp(-2j * np.pi * 5 * index / spectrum.RECORD)
    irr, amplitude = agreement_bench.image_figures(tone + leak, 0)
    assert irr == pytest.approx(60.0, abs=1e-6)
    assert amplitude == pytest.approx(1e-3, rel=1e-6)
    # the same record read for the other selection finds no own product
    with pytest.raises(spectrum.SpectrumError):
        agreement_bench.image_figures(np.zeros(spectrum.RECORD, complex), 0)


def test_model_and_record_agree_on_a_delay_between_the_pairs(tmp_path):
    values, parameters = agreement_bench.figures(record_of(tmp_path, skewed_paths(0.5e-9)))
    # the closed form: the leak is pi f tau of the tone's amplitude
    expected = -20 * np.log10(np.pi * synthetic_fit.TONE * 0.5e-9)
    assert values["irr_transistor_db"] == pytest.approx(expected, abs=0.3)
    assert values["irr_model_db"] == pytest.approx(expected, abs=0.3)
    assert abs(values["irr_difference_db"]) < 0.1
    assert values["leak_transistor_uv"] == pytest.approx(values["leak_model_uv"], rel=0.02)
    assert parameters["paths"]["a_plus"]["delay_s"] == pytest.approx(0.5e-9, abs=5e-12)


def test_a_larger_skew_leaks_more(tmp_path):
    small, _ = agreement_bench.figures(record_of(tmp_path, skewed_paths(0.25e-9)))
    large, _ = agreement_bench.figures(record_of(tmp_path, skewed_paths(0.5e-9)))
    assert large["irr_transistor_db"] == pytest.approx(small["irr_transistor_db"] - 6.02, abs=0.3)
    assert large["leak_model_uv"] == pytest.approx(2 * small["leak_model_uv"], rel=0.02)


def test_a_record_without_its_tone_fails(tmp_path):
    path = tmp_path / "agreement.dat"
    synthetic_fit.write_table(path, synthetic_fit.make_table(paths=skewed_paths(0.5e-9)))
    with pytest.raises(pairing.PairingError):
        agreement_bench.figures(path)


def test_the_stimulus_parameters_are_set_or_fail():
    text = ".param mode=0\n.param rsi=1k\n"
    assert ".param mode=1" in agreement_bench.stimulus(text, {"mode": 1})
    with pytest.raises(agreement_bench.BenchError):
        agreement_bench.stimulus(text, {"rsq": 100})


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
