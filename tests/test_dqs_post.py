import numpy as np
import pytest

import synthetic_dqs
from araqsel import dqs_post, pairing, spectrum


def prepare(tmp_path, monkeypatch, sel=0, post_sel=None, **options):
    synthetic_dqs.write_table(tmp_path / "dqs.dat", synthetic_dqs.make_table(sel=sel, **options))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEL", str(sel if post_sel is None else post_sel))


def run(tmp_path, monkeypatch, sel=0, **options):
    prepare(tmp_path, monkeypatch, sel=sel, **options)
    return dqs_post.figures(tmp_path / "dqs.dat", sel)


@pytest.mark.parametrize("sel", [0, 1])
def test_ideal_macro(tmp_path, monkeypatch, sel):
    values = run(tmp_path, monkeypatch, sel=sel)
    assert values["irr_db"] > 90
    assert values["self_image_dbc"] < -90
    assert abs(values["gain_db"]) < 0.01
    assert values["thd_i_dbc"] < -90 and values["thd_q_dbc"] < -90
    assert values["floor_i_dbc"] < -90


def test_both_image_products_count(tmp_path, monkeypatch):
    # odd samples low in both channels: the -1.5625 MHz product cancels and the +1.5625 MHz one is 1.5 %
    values = run(tmp_path, monkeypatch, gains=(1.03, 1, 1.03, 1))
    assert values["irr_db"] == pytest.approx(20 * np.log10(1.015 / 0.015), abs=0.2)


@pytest.mark.parametrize("gains", [(1, 1, 1, 0.951), (1, 0.951, 1, 1)])
def test_one_low_path(tmp_path, monkeypatch, gains):
    values = run(tmp_path, monkeypatch, gains=gains)
    amplitude = sum(gains) / 4
    expected = 10 * np.log10(amplitude ** 2 / (2 * (0.049 / 4) ** 2))
    assert values["irr_db"] == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(35.1, abs=0.1)


def test_gain_factor_two(tmp_path, monkeypatch):
    values = run(tmp_path, monkeypatch, scale=2.0)
    assert values["gain_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("channel", ["i", "q"])
def test_third_harmonic(tmp_path, monkeypatch, channel):
    # a sample compressed by k v^3 has HD3 = (k A^2 / 4) / (1 - 3 k A^2 / 4)
    amplitude = synthetic_dqs.AMPLITUDE
    cubic = 0.04 / amplitude ** 2
    hd3 = (cubic * amplitude ** 2 / 4) / (1 - 3 * cubic * amplitude ** 2 / 4)
    values = run(tmp_path, monkeypatch, **{f"cubic_{channel}": cubic})
    other = "q" if channel == "i" else "i"
    assert values[f"thd_{channel}_dbc"] == pytest.approx(20 * np.log10(hd3), abs=0.2)
    assert values[f"thd_{other}_dbc"] < -90


def test_floor_of_a_compressed_i_channel(tmp_path, monkeypatch):
    # the held samples' third harmonic folds from bin 15 of 32 onto bin 15
    amplitude = synthetic_dqs.AMPLITUDE
    cubic = 0.04 / amplitude ** 2
    hd3 = (cubic * amplitude ** 2 / 4) / (1 - 3 * cubic * amplitude ** 2 / 4)
    values = run(tmp_path, monkeypatch, cubic_i=cubic)
    assert values["floor_i_dbc"] == pytest.approx(20 * np.log10(hd3), abs=0.2)


def test_floor_leaves_out_the_offset(tmp_path, monkeypatch):
    values = run(tmp_path, monkeypatch, offsets=(0.05, 0.0, 0.0))
    assert values["floor_i_dbc"] < -90


def channel(*components):
    """Real record of cosines, each given as (bin, amplitude)."""
    index = np.arange(32)
    return sum(amplitude * np.cos(2 * np.pi * bin_index * index / 32) for bin_index, amplitude in components)


@pytest.mark.parametrize("spurs, expected", [
    (((7, 0.01), (12, 0.001)), -40.0),
    (((7, 0.001), (12, 0.01)), -40.0),
    (((1, 0.001), (16, 0.01)), 20 * np.log10(0.01 / (1 / np.sqrt(2)))),
    (((1, 0.01), (16, 0.001)), -40.0),
])
def test_floor_picks_the_highest_bin(spurs, expected):
    record = channel((0, 0.3), (5, 1.0), *spurs)
    assert spectrum.floor_dbc(record) == pytest.approx(expected, abs=1e-6)


def test_floor_of_a_bad_record_fails():
    record = channel((5, 1.0))
    record[3] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.floor_dbc(record)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.floor_dbc(channel((5, 1.0))[:31])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.floor_dbc(channel((5, 1.0)) + 0j)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.floor_dbc(np.zeros(32))


def test_q_shifted_one_slot_fails(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch, q_slot_shift=1)
    assert dqs_post.main() == 1
    assert "self-image" in capsys.readouterr().err


def test_correct_record_passes(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch)
    assert dqs_post.main() == 0


def test_swapped_selection_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch, sel=0, post_sel=1)
    assert dqs_post.main() == 1


def test_frame_out_of_step_fails(tmp_path, monkeypatch):
    table = synthetic_dqs.make_table()
    frame = table["v(frame)"]
    late = table["time"] > 3e-6
    table["v(frame)"] = np.where(late, np.roll(frame, int(100e-9 / synthetic_dqs.STEP)), frame)
    synthetic_dqs.write_table(tmp_path / "dqs.dat", table)
    with pytest.raises(pairing.PairingError):
        dqs_post.figures(tmp_path / "dqs.dat", 0)


def test_missing_frame_fails(tmp_path, monkeypatch):
    with pytest.raises(pairing.PairingError):
        run(tmp_path, monkeypatch, frame=False)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEL", "0")
    assert dqs_post.main() == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch)
    path = tmp_path / "dqs.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert dqs_post.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    table = synthetic_dqs.make_table()
    del table["v(iq)"]
    synthetic_dqs.write_table(tmp_path / "dqs.dat", table)
    with pytest.raises(pairing.PairingError):
        dqs_post.figures(tmp_path / "dqs.dat", 0)


def test_selection_must_be_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    assert dqs_post.main() == 2
