import numpy as np
import pytest

from araqsel import spectrum

n = np.arange(spectrum.RECORD)


def tone(index, amplitude=1.0):
    return amplitude * np.exp(2j * np.pi * index * n / spectrum.RECORD)


def test_bin_power_of_known_tone():
    assert spectrum.bin_power(tone(-5, 0.5), -5) == pytest.approx(0.25)
    assert spectrum.bin_power(tone(-5, 0.5), 5) == pytest.approx(0, abs=1e-25)


@pytest.mark.parametrize("sel, index", [(0, -5), (1, 5)])
def test_image_rejection_sums_both_products(sel, index):
    wanted = tone(index)
    image = tone(-11) + tone(-5, 0.01) + tone(5, 0.02)
    expected = 10 * np.log10(1 / (0.01 ** 2 + 0.02 ** 2))
    assert spectrum.image_rejection_db(wanted, image, sel) == pytest.approx(expected)


def test_self_image_sign():
    record = tone(-5) + tone(5, 0.1)
    assert spectrum.self_image_dbc(record, 0) == pytest.approx(-20)
    assert spectrum.self_image_dbc(record, 1) == pytest.approx(20)


def test_thd_of_known_harmonics():
    record = np.cos(2 * np.pi * 5 * n / 32) + 0.01 * np.cos(2 * np.pi * 15 * n / 32)
    assert spectrum.thd_dbc(record) == pytest.approx(-40)
    record = record + 0.02 * np.cos(2 * np.pi * 2 * n / 32)
    assert spectrum.thd_dbc(record) == pytest.approx(10 * np.log10(0.01 ** 2 + 0.02 ** 2))


def test_offset_and_image_bins_are_not_harmonics():
    record = np.cos(2 * np.pi * 5 * n / 32) + 0.1 + 0.1 * np.cos(np.pi * n) + 0.1 * np.cos(2 * np.pi * 11 * n / 32)
    assert spectrum.thd_dbc(record) < -200


@pytest.mark.parametrize("bad", [np.zeros(31), np.full(32, np.nan), np.zeros((2, 16))])
def test_bad_records_fail(bad):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bin_power(bad, 5)


def test_complex_record_is_not_a_channel():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.thd_dbc(tone(5))


def test_selection_must_be_zero_or_one():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.wanted_bin(2)
