import numpy as np
import pytest

import synthetic_dqs
from araqsel import macro_post, model, pairing

FRAMING = {
    "release": 20.2e-9,
    "iq_period": 100e-9,
    "iq_high": 50e-9,
    "frame_period": 400e-9,
    "power_start": 0.97075e-6,
    "power_stop": 1.77075e-6,
    "ivdda": -200e-6,
    "ivddd": -50e-6,
    "supply": 1.8,
}
FIRST_TICK0 = 427e-9
PERIODS = 15


def write_framing(directory, **changes):
    values = dict(FRAMING, **changes)
    text = "".join(f"{name} {value!r}\n" for name, value in values.items())
    (directory / macro_post.FRAMING).write_text(text)


def make_table(i_level=0.3, q_level=0.15, gain=1.0, offsets=(0.0, 0.0), flipped=None,
               swapped=False, q_slot_shift=0, frame_phase=0):
    """A macro that takes the levels with the SEL 0 pattern; flipped = (n mod 4, channel) gets the wrong sign."""
    levels = {"I": i_level, "Q": q_level}
    if swapped:
        levels = {"I": q_level, "Q": i_level}
    outputs = {"i": [], "q": []}
    for period in range(PERIODS):
        for (phase, channel, _, sign, source) in model.slots(0):
            if phase == period % 4:
                if flipped == (phase, channel):
                    sign = -sign
                offset = offsets[0] if channel == "i" else offsets[1]
                outputs[channel].append(gain * sign * levels[source] + offset)

    time = np.arange(0, FIRST_TICK0 + PERIODS * synthetic_dqs.PERIOD, 0.25e-9)
    clock, output, iq, frame = synthetic_dqs.macro_pins(
        time, FIRST_TICK0, outputs["i"], outputs["q"], lambda period: period % 4 == frame_phase, q_slot_shift)
    return {
        "time": time,
        "v(sclk)": clock,
        "v(outd)": output,
        "v(iq)": iq,
        "v(frame)": frame,
        "v(vcm)": np.full_like(time, 0.99),
        "v(ind)": np.full_like(time, i_level),
        "v(qnd)": np.full_like(time, q_level),
    }


def write_record(directory, table=None, **options):
    synthetic_dqs.write_table(directory / macro_post.TABLE, table or make_table(**options))


def prepare(directory, monkeypatch, **options):
    write_framing(directory)
    write_record(directory, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)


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


@pytest.mark.parametrize("change", [
    {"iq_period": 200e-9},
    {"iq_period": 50e-9},
    {"iq_high": 25e-9},
    {"iq_high": 75e-9},
    {"frame_period": 300e-9},
    {"frame_period": 800e-9},
    {"power_stop": 2.17075e-6},
    {"power_stop": 1.37075e-6},
])
def test_a_framing_miss_voids_the_power(tmp_path, change):
    write_framing(tmp_path, **change)
    write_record(tmp_path)
    with pytest.raises(macro_post.FramingError):
        macro_post.figures(tmp_path, 0)


def test_power_window_before_vcm_settles_fails(tmp_path):
    write_framing(tmp_path, power_start=0.87075e-6, power_stop=1.67075e-6)
    write_record(tmp_path)
    with pytest.raises(macro_post.FramingError, match="before VCM settles"):
        macro_post.figures(tmp_path, 0)


def test_current_into_a_supply_fails(tmp_path):
    write_framing(tmp_path, ivddd=50e-6)
    write_record(tmp_path)
    with pytest.raises(macro_post.FramingError):
        macro_post.figures(tmp_path, 0)


def test_correct_pattern(tmp_path, monkeypatch, capsys):
    prepare(tmp_path, monkeypatch)
    assert macro_post.main() == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "power_uw = 450.000"
    assert "gain_db = 0.000" in lines
    assert "pattern_error_pct = 0.000" in lines


def test_gain_factor_two(tmp_path):
    write_framing(tmp_path)
    write_record(tmp_path, gain=0.5)
    values = macro_post.figures(tmp_path, 0)
    assert values["gain_db"] == pytest.approx(-6.021, abs=0.001)
    assert values["pattern_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_reads_only_settled_samples(tmp_path):
    # sample 8 is taken 1.238 us after release, sample 9 after 1.338 us
    write_framing(tmp_path)
    write_record(tmp_path)
    table = pairing.read_table(tmp_path / macro_post.TABLE, list(macro_post.NAMES.values()))
    pairs = pairing.pair_samples(table, macro_post.NAMES)
    chosen = macro_post.settled_samples(pairs, FRAMING["release"] + macro_post.COMMON_MODE_SETTLED)
    assert [pair.phase for pair in chosen] == [1, 2, 3, 0]
    assert chosen[0].instant == pytest.approx(FIRST_TICK0 + 9 * 100e-9 + 5 * 6.25e-9, abs=0.5e-9)


@pytest.mark.parametrize("offsets", [(4e-3, -8e-3), (-8e-3, 4e-3)])
def test_worst_slot_miss(tmp_path, offsets):
    write_framing(tmp_path)
    write_record(tmp_path, offsets=offsets)
    values = macro_post.figures(tmp_path, 0)
    assert values["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["pattern_error_pct"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("fault", [
    {"flipped": (1, "i")},
    {"flipped": (3, "q")},
    {"q_slot_shift": 1},
    {"frame_phase": 1},
    {"swapped": True},
])
def test_wrong_pattern_fails(tmp_path, monkeypatch, capsys, fault):
    prepare(tmp_path, monkeypatch, **fault)
    assert macro_post.main() == 1
    assert "macro_post:" in capsys.readouterr().err


def test_slips_miss_by_far(tmp_path):
    write_framing(tmp_path)
    for fault in ({"flipped": (0, "q")}, {"q_slot_shift": 1}, {"swapped": True}):
        write_record(tmp_path, **fault)
        try:
            miss = macro_post.figures(tmp_path, 0)["pattern_error_pct"]
        except macro_post.PatternError:
            continue
        assert miss > 4 * macro_post.PATTERN_LIMIT_PCT


def test_equal_levels_fail(tmp_path):
    write_framing(tmp_path)
    write_record(tmp_path, i_level=0.2, q_level=0.2)
    with pytest.raises(macro_post.PatternError):
        macro_post.figures(tmp_path, 0)


def test_inverted_macro_fails(tmp_path):
    write_framing(tmp_path)
    write_record(tmp_path, gain=-1.0)
    with pytest.raises(macro_post.PatternError):
        macro_post.figures(tmp_path, 0)


def test_record_ending_before_the_samples_fails(tmp_path):
    write_framing(tmp_path)
    table = make_table()
    early = table["time"] < 1.6e-6
    write_record(tmp_path, {name: values[early] for name, values in table.items()})
    with pytest.raises(macro_post.PatternError):
        macro_post.figures(tmp_path, 0)


def test_not_a_number_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch)
    table = make_table()
    table["v(outd)"][table["time"] > 1.3e-6] = np.nan
    write_record(tmp_path, table)
    assert macro_post.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch)
    table = make_table()
    del table["v(qnd)"]
    write_record(tmp_path, table)
    assert macro_post.main() == 1


def test_missing_quantity_fails(tmp_path, monkeypatch):
    prepare(tmp_path, monkeypatch)
    text = (tmp_path / macro_post.FRAMING).read_text()
    (tmp_path / macro_post.FRAMING).write_text(text.replace("iq_high", "#"))
    assert macro_post.main() == 1


@pytest.mark.parametrize("garbled", ["1.8v", "nan"])
def test_garbled_number_fails(tmp_path, monkeypatch, garbled):
    prepare(tmp_path, monkeypatch)
    text = (tmp_path / macro_post.FRAMING).read_text()
    (tmp_path / macro_post.FRAMING).write_text(text.replace("supply 1.8\n", f"supply {garbled}\n"))
    assert macro_post.main() == 1


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_post.main() == 1
    write_framing(tmp_path)
    assert macro_post.main() == 1
